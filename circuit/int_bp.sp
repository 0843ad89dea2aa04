* INT1: bandpass integrator, samples on p1 and integrates on p2

.subckt int_bp VDD VSS INP INN VREFP VREFN V2P V2N V1P V1N VCM IB TEST CMP CMPB
+ P1 P1B P1E P2 P2B P2E

* AMPLIFIER
xota VDD VSS vgp vgn V1P V1N cmo vbn IB ota
xcmfb VDD VSS V1P V1N VCM vbn cmo P1 P1B P2 P2B cmfb

* INTEGRATING CAPACITOR C2 (49 units, k = C1/C2 = 9/49)
xc2p vgn V1P cap_cmim w=8.11u l=8.11u m=49
xc2n vgp V1N cap_cmim w=8.11u l=8.11u m=49

* TEST-MODE STEERING
* The late input phases are gated here, two gate delays after P1, so they still open after P1E.
xtestb testb TEST VDD VSS sg13g2_inv_1
xsnb snb P1 testb VDD VSS sg13g2_nand2_1
xsn sn snb VDD VSS sg13g2_inv_1
xtcp tcp TEST CMP VDD VSS sg13g2_and2_1
xsrpb srpb P1 tcp VDD VSS sg13g2_nand2_1
xsrp srp srpb VDD VSS sg13g2_inv_1
xtcn tcn TEST CMPB VDD VSS sg13g2_and2_1
xsrnb srnb P1 tcn VDD VSS sg13g2_nand2_1
xsrn srn srnb VDD VSS sg13g2_inv_1

* CQB CUT
* CQb keeps both plates at VCM while TEST is high, so it is parked and restored with no charge.
xp2qb p2qb P2 TEST VDD VSS sg13g2_nor2_1
xp2q p2q p2qb VDD VSS sg13g2_inv_1
xp1eqb p1eqb P1E TEST VDD VSS sg13g2_nor2_1
xp1eq p1eq p1eqb VDD VSS sg13g2_inv_1
xp2eqb p2eqb P2E testb VDD VSS sg13g2_nand2_1
xp2eq p2eq p2eqb VDD VSS sg13g2_inv_1

* INPUT BRANCH CIN (9 units, DC gain Cin/C1)
xsinp INP lip sn snb VDD VSS tgate
xsrpp VREFP lip srp srpb VDD VSS tgate
xsrnp VREFN lip srn srnb VDD VSS tgate
xsdip VCM lip P2 P2B VDD VSS tgate
xcinp rip lip cap_cmim w=8.11u l=8.11u m=9
xsvip rip VCM P1E VSS nsw
xsgip rip vgn P2E VSS nsw
xsinn INN lin sn snb VDD VSS tgate
xsrpn VREFN lin srp srpb VDD VSS tgate
xsrnn VREFP lin srn srnb VDD VSS tgate
xsdin VCM lin P2 P2B VDD VSS tgate
xcinn rin lin cap_cmim w=8.11u l=8.11u m=9
xsvin rin VCM P1E VSS nsw
xsgin rin vgp P2E VSS nsw

* FEEDBACK BRANCH C1 (9 units), crossed for the negative loop
xs1p V2P l1p P1 P1B VDD VSS tgate
xsd1p VCM l1p P2 P2B VDD VSS tgate
xc1p r1p l1p cap_cmim w=8.11u l=8.11u m=9
xsv1p r1p VCM P1E VSS nsw
xsg1p r1p vgp P2E VSS nsw
xs1n V2N l1n P1 P1B VDD VSS tgate
xsd1n VCM l1n P2 P2B VDD VSS tgate
xc1n r1n l1n cap_cmim w=8.11u l=8.11u m=9
xsv1n r1n VCM P1E VSS nsw
xsg1n r1n vgn P2E VSS nsw

* DAMPING BRANCH CQA (2 units), crossed
xsqap V1P lqap P1 P1B VDD VSS tgate
xsdqap VCM lqap P2 P2B VDD VSS tgate
xcqap rqap lqap cap_cmim w=8.11u l=8.11u m=2
xsvqap rqap VCM P1E VSS nsw
xsgqap rqap vgp P2E VSS nsw
xsqan V1N lqan P1 P1B VDD VSS tgate
xsdqan VCM lqan P2 P2B VDD VSS tgate
xcqan rqan lqan cap_cmim w=8.11u l=8.11u m=2
xsvqan rqan VCM P1E VSS nsw
xsgqan rqan vgn P2E VSS nsw

* DAMPING BRANCH CQB (10 units), cut in test mode
xsqbp V1P lqbp sn snb VDD VSS tgate
xsdqbp VCM lqbp p2q p2qb VDD VSS tgate
xcqbp rqbp lqbp cap_cmim w=8.11u l=8.11u m=10
xsvqbp rqbp VCM p1eq VSS nsw
xsgqbp rqbp vgp p2eq VSS nsw
xsqbn V1N lqbn sn snb VDD VSS tgate
xsdqbn VCM lqbn p2q p2qb VDD VSS tgate
xcqbn rqbn lqbn cap_cmim w=8.11u l=8.11u m=10
xsvqbn rqbn VCM p1eq VSS nsw
xsgqbn rqbn vgn p2eq VSS nsw

* WIRE LOADS (estimates)
* Bottom plates: 1 fF a unit to substrate plus 5 fF of wiring. Top plates and virtual grounds: wiring only.
cwlip lip VSS 14f
cwlin lin VSS 14f
cwl1p l1p VSS 14f
cwl1n l1n VSS 14f
cwlqap lqap VSS 7f
cwlqan lqan VSS 7f
cwlqbp lqbp VSS 15f
cwlqbn lqbn VSS 15f
cwrip rip VSS 5f
cwrin rin VSS 5f
cwr1p r1p VSS 5f
cwr1n r1n VSS 5f
cwrqap rqap VSS 5f
cwrqan rqan VSS 5f
cwrqbp rqbp VSS 5f
cwrqbn rqbn VSS 5f
cwvgp vgp VSS 15f
cwvgn vgn VSS 15f
cwv1p V1P VSS 54f
cwv1n V1N VSS 54f
.ends int_bp
