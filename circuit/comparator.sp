* STRONGARM LATCH AND DECISION FLOP
.subckt comparator VDD VSS INP INN CKC CKS TEST HOLD CMP CMPB

* evaluation, tail and input pair
XTAIL TAIL CKC VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XINP XP INP TAIL VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XINN XN INN TAIL VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* regenerative pair, OUTA falls first when INP is above INN
XNA OUTA OUTB XP VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNB OUTB OUTA XN VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPA OUTA OUTB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPB OUTB OUTA VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to VDD while CKC is low
XRA OUTA CKC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRB OUTB CKC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRXP XP CKC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRXN XN CKC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The output inverters are skewed to a low threshold (strong NMOS, weak PMOS), so that
* SETA stays low through the common dip of both latch outputs before they part. SETB only
* balances the load on OUTB.
XSNA SETA OUTA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPA SETA OUTA VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSNB SETB OUTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPB SETB OUTB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* decision store
* A NAND set-reset latch holds the decision for one clock. Its set and reset are gated by CKS, which comes
* after the latch has regenerated and ends before it resets, so the common dip of both latch outputs at the
* start of a decision never reaches it and CMP changes once a decision at most. An undecided latch leaves
* both inputs low and CMP as it was. TEST low or HOLD high clears CMP, so it is low in normal mode and
* through the start hold.
XCLR CLEARB HOLD TEST VDD VSS sg13g2_nor2b_1
XSET SETN SETA CKS CLEARB VDD VSS sg13g2_nand3_1
XRST RSTN SETB CKS VDD VSS sg13g2_nand2_1
XQ CMP SETN CMPB VDD VSS sg13g2_nand2_1
XQB CMPB RSTN CMP CLEARB VDD VSS sg13g2_nand3_1
* Simulator control. With about 10 fF of wiring alone on CMP and CMPB, the whole-circuit runs landed this latch
* in its other state within one step of 1 to 1.5 ns while neither set nor reset moved. That was a second
* solution of the implicit step, with C/h far below the NANDs' gain, and not a physical kick, so each output
* carries about 150 fF. On silicon they only slow the outputs (CMP still moves within about 3 ns of the store
* pulse, well ahead of p2) and cost a little area and switching charge.
XCHQ CMP VSS cap_cmim w=9.9u l=9.9u $ about 150 fF
XCHQB CMPB VSS cap_cmim w=9.9u l=9.9u $ matches XCHQ

* WIRE LOADS (estimates)
cwseta SETA VSS 2f
cwsetb SETB VSS 2f
cwcmp CMP VSS 10f
cwcmpb CMPB VSS 10f
.ends comparator
