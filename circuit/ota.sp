.subckt ota VDD VSS INP INN OUTP OUTN CMO VBN IB

* BIAS
xm0 IB IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bias unit, long so that the mirrors keep their ratio as Vds moves
xrvbn IB VBN VSS rppd w=0.5u l=20u b=0 $ keeps the CMFB refresh kicks on VBN off the mirror gates
xm11 REFX IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit into the second-stage replica
xm12 REFX REFX VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one fifth of a second-stage device, its Vsg is the first-stage common mode

* FIRST STAGE
xm9a TAILS IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lower half of a stacked tail, four units
xm9b TAIL IB TAILS VSS sg13_lv_nmos w=1u l=4u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the stack doubles the length, so the tail current moves less with the input common mode
xm1 X1 INP TAIL VSS sg13_lv_nmos w=6u l=3u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 18 um2 for flicker noise, weak inversion for gm/I
xm2 X2 INN TAIL VSS sg13_lv_nmos w=6u l=3u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xm1
xm3 X1 LOADG VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ eight loop-diode units, 0.25 uA, long for output resistance
xm4 X2 LOADG VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xm3

* FIRST-STAGE COMMON-MODE LOOP
* The loop holds the mean of X1 and X2 at REFX, so the second stage runs at five times the replica current
* and the output CMFB only trims the sinks around VBN. Its gain must stay high, because the tail current rises
* with the input common mode, and a weak loop lets that reach the output as positive common-mode feedback
* through C2 (more than unity with a plain diode at LOADG).
xm10 CMS IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit for the sense amplifier
xm13 SENSED X1 CMS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low W/L raises Vgs so that xm15 stays saturated at ff_hot
xm14 SENSED X2 CMS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xm13
xm15 LOADG REFX CMS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equals xm13 and xm14 together
xm16 SENSED SENSED VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sense diode, four units
xm17 LOADG LOADG VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ loop diode, one unit
xm18 LOADG SENSED VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=3 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ returns three quarters of the sense current, so the loop gain is seven times that of a plain diode

* SECOND STAGE
xm5 OUTP X1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ five replica units, 1.25 uA
xm6 OUTN X2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xm5
xm7 OUTP CMO VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five bias units, so CMO equals VBN at balance
xm8 OUTN CMO VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xm7

* COMPENSATION
xcp X1 ZP cap_cmim w=25.8u l=25.8u $ 1 pF, GBW from the input gm with slew of 0.5 V/us from the tail
xrp ZP OUTP VSS rppd w=0.5u l=200u b=0 $ about 3/gm5, puts the zero in the left half plane near the output pole
xcn X2 ZN cap_cmim w=25.8u l=25.8u $ matches xcp
xrn ZN OUTN VSS rppd w=0.5u l=200u b=0 $ matches xrp

.ends ota
