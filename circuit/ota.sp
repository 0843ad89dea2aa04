.subckt ota_core VDD VSS INP INN OUTP OUTN CMO VBN IB LOADG LOADGATE

* BIAS
xm0 IB IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bias unit, long so that the mirrors keep their ratio as Vds moves
xrvbn IB VBN VSS rppd w=0.5u l=20u b=0 $ keeps the CMFB refresh kicks on VBN off the mirror gates
xm11 REFX IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit into the second-stage replica
xm12 REFX REFX VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one fifth of a second-stage device, its Vsg is the first-stage common mode

* FIRST STAGE
xm9a TAILS IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lower half of a stacked tail, 2 uA, so that gm1 keeps GBW above 0.5 MHz at ff_hot with the 6 pF Cc
xm9b TAIL IB TAILS VSS sg13_lv_nmos w=1u l=4u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the stack doubles the length, so the tail current moves less with the input common mode
xm1 X1 INP TAIL VSS sg13_lv_nmos w=24u l=3u ng=1 m=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ 72 um2 for flicker noise, weak inversion at 1 uA for gm/I, 0.34 V of Vds at ss_cold
xm2 X2 INN TAIL VSS sg13_lv_nmos w=24u l=3u ng=1 m=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ matches xm1
xm3 X1 LOADGATE VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 32 loop-diode units carry the 1 uA, 128 um2 against flicker noise
xm4 X2 LOADGATE VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xm3

* FIRST-STAGE COMMON-MODE LOOP
* The loop holds the mean of X1 and X2 at REFX, so the second stage runs at five times the replica current
* and the output CMFB only trims the sinks around VBN. Its gain must stay high, because the tail current rises
* with the input common mode, and a weak loop lets that reach the output as positive common-mode feedback
* through C2 (more than unity with a plain diode at LOADG).
xm10 CMS IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit for the sense amplifier
xm13 SENSED X1 CMS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low W/L raises Vgs so that xm15 stays saturated at ff_hot
xm14 SENSED X2 CMS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xm13
xm15 LOADG REFX CMS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equals xm13 and xm14 together
xm16 SENSED SENSED VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sense diode, four load units
xm17 LOADG LOADG VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ loop diode, one load unit, an eighth of the sense current
xm18 LOADG SENSED VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ returns three quarters of the sense current, so the loop gain is seven times that of a plain diode

* SECOND STAGE
xm5 OUTP X1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ five replica units, 1.25 uA
xm6 OUTN X2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xm5
xm7 OUTP CMO VSS VSS sg13_lv_nmos w=1.05u l=4u ng=1 m=5 as=0.357p ad=0.357p ps=2.78u pd=2.78u $ 5 % wider than five bias units, for xm5's larger Vsd than xm12's; CMO within 1.4 mV of VBN
xm8 OUTN CMO VSS VSS sg13_lv_nmos w=1.05u l=4u ng=1 m=5 as=0.357p ad=0.357p ps=2.78u pd=2.78u $ matches xm7

* COMPENSATION
* Cc and the output capacitor are set by noise. The first stage folds about kT/Cc into the samples, and the
* second stage and the nulling resistor add noise from the unity-gain frequency up to the output pole, which
* only a larger output capacitance narrows.
xcp X1 ZP cap_cmim w=63u l=63u $ 6 pF, a sixth of the first-stage noise power of 1 pF, GBW 0.6 MHz at ff_hot
xrp ZP OUTP VSS rppd w=0.5u l=13.74u b=7 $ 60 kOhm, 115 um folded in eight stripes, about 1.6/gm5, zero near 1.2 MHz; less lowers the margin and raises the noise peak
xcn X2 ZN cap_cmim w=63u l=63u $ matches xcp
xrn ZN OUTN VSS rppd w=0.5u l=13.74u b=7 $ matches xrp
xco OUTP OUTN cap_cmim w=36u l=36u $ 2 pF across the outputs, 4 pF a side in differential mode only, so the common-mode loops do not see it

.ends ota_core

* The load gates (LOADGATE) are a port of ota_core, so that the stability bench can break the first-stage
* common-mode loop there. ota ties them to LOADG and is the cell that the integrators use.
.subckt ota VDD VSS INP INN OUTP OUTN CMO VBN IB
xcore VDD VSS INP INN OUTP OUTN CMO VBN IB LOADG LOADG ota_core
.ends ota
