* INT2: lowpass integrator, samples V1 on p2 and integrates on p1

.subckt int_lp VDD VSS V1P V1N V2P V2N VCM IB P1 P1B P1E P2 P2B P2E

* AMPLIFIER
xota VDD VSS wgp wgn V2P V2N cmo vbn IB ota
xcmfb VDD VSS V2P V2N VCM vbn cmo P1 P1B P2 P2B cmfb

* INTEGRATING CAPACITOR C4 (49 units, k = C3/C4 = 9/49)
xc4p wgn V2P cap_cmim w=8.11u l=8.11u m=49
xc4n wgp V2N cap_cmim w=8.11u l=8.11u m=49

* INPUT BRANCH C3 (9 units)
* C3 takes V1 at the fall of P2E, after INT1 has settled, which gives the LDI loop its one-sample delay.
xs3p V1P l3p P2 P2B VDD VSS tgate
xsd3p VCM l3p P1 P1B VDD VSS tgate
xc3p r3p l3p cap_cmim w=8.11u l=8.11u m=9
xsv3p r3p VCM P2E VSS nsw
xsg3p r3p wgn P1E VSS nsw
xs3n V1N l3n P2 P2B VDD VSS tgate
xsd3n VCM l3n P1 P1B VDD VSS tgate
xc3n r3n l3n cap_cmim w=8.11u l=8.11u m=9
xsv3n r3n VCM P2E VSS nsw
xsg3n r3n wgp P1E VSS nsw

* WIRE LOADS (estimates)
cwl3p l3p VSS 14f
cwl3n l3n VSS 14f
cwr3p r3p VSS 5f
cwr3n r3n VSS 5f
cwgp wgp VSS 15f
cwgn wgn VSS 15f
cwv2p V2P VSS 54f
cwv2n V2N VSS 54f
.ends int_lp
