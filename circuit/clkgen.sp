* DELAY ELEMENT
* An rppd and cap_cmim set the delay, so it tracks the passives and not the MOS corner.
* The first inverter is long and weak because it sees the slow RC edge, which would
* otherwise draw crowbar current through a standard cell for tens of ns per edge.
.subckt clkgen_delay IN OUT VDD VSS length=192.3u side=8.11u
XR IN SLOW VSS rppd w=0.5u l={length}
XC SLOW VSS cap_cmim w={side} l={side}
XN MID SLOW VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP MID SLOW VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI OUT MID VDD VSS sg13g2_inv_1
.ends clkgen_delay

* PHASE DRIVER
* Drives one phase line and its complement, each about 40 switch gates.
.subckt clkgen_driver IN OUT OUTB VDD VSS
XB OUT IN VDD VSS sg13g2_buf_4
XI OUTB IN VDD VSS sg13g2_inv_4
.ends clkgen_driver

* NON-OVERLAPPING CLOCK GENERATOR
.subckt clkgen VDD VSS CLK TEST P1 P1B P1E P1EB P2 P2B P2E P2EB CKC CKS

* cross-coupled gates
XCI CLKN CLK VDD VSS sg13g2_inv_1
XNOR1 A1 CLKN HOLD2 VDD VSS sg13g2_nor2_1
XNOR2 A2 CLK HOLD1 VDD VSS sg13g2_nor2_1

* early phases, then late phases after the short delay
XE1 A1 P1E P1EB VDD VSS clkgen_driver
XE2 A2 P2E P2EB VDD VSS clkgen_driver
XS1 A1 L1 VDD VSS clkgen_delay length=192.3u side=8.11u
XS2 A2 L2 VDD VSS clkgen_delay length=192.3u side=8.11u
XL1 L1 P1 P1B VDD VSS clkgen_driver
XL2 L2 P2 P2B VDD VSS clkgen_driver

* non-overlap, timed from the late phase outputs
XD1 P1 HOLD1 VDD VSS clkgen_delay length=480.8u side=11.5u
XD2 P2 HOLD2 VDD VSS clkgen_delay length=480.8u side=11.5u

* comparator clock
* CKC holds the latch in evaluation for three delay units from the fall of P1, inside the non-overlap gap
* while V1 is held. CKS is a pulse from the first to the second unit of CKC, so the decision store opens and
* closes while the latch holds its decision, and the store's data changes only after its clock has fallen.
XTI TESTN TEST VDD VSS sg13g2_inv_1
XW P1 WINDOW VDD VSS clkgen_delay length=576.9u side=8.11u
XWI WINDOWN WINDOW VDD VSS sg13g2_inv_1
XCG GATE P1 TESTN WINDOWN VDD VSS sg13g2_nor3_1
XCB CKC GATE VDD VSS sg13g2_buf_2
XST1 CKC STORE1 VDD VSS clkgen_delay length=192.3u side=8.11u
XST2 STORE1 STORE2 VDD VSS clkgen_delay length=192.3u side=8.11u
XSTP CKS STORE2 STORE1 VDD VSS sg13g2_nor2b_1
.ends clkgen
