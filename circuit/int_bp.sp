* INT1: bandpass integrator, samples on p1 and integrates on p2

.subckt int_bp VDD VSS INP INN VREFP VREFN V2P V2N V1P V1N VCM IB TEST CMP CMPB
+ P1 P1B P1E P2 P2B P2E

* AMPLIFIER
xota VDD VSS vgp vgn V1P V1N cmo vbn IB ota
xcmfb VDD VSS V1P V1N VCM vbn cmo P1 P1B P2 P2B cmfb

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

* INPUT BRANCH CIN
xsinp INP lip sn snb VDD VSS tgate
xsrpp VREFP lip srp srpb VDD VSS tgate
xsrnp VREFN lip srn srnb VDD VSS tgate
xsdip VCM lip P2 P2B VDD VSS tgate
xsvip rip VCM P1E VSS nsw
xsgip rip vgn P2E VSS nsw
xsinn INN lin sn snb VDD VSS tgate
xsrpn VREFN lin srp srpb VDD VSS tgate
xsrnn VREFP lin srn srnb VDD VSS tgate
xsdin VCM lin P2 P2B VDD VSS tgate
xsvin rin VCM P1E VSS nsw
xsgin rin vgp P2E VSS nsw

* FEEDBACK BRANCH C1, crossed for the negative loop
xs1p V2P l1p P1 P1B VDD VSS tgate
xsd1p VCM l1p P2 P2B VDD VSS tgate
xsv1p r1p VCM P1E VSS nsw
xsg1p r1p vgp P2E VSS nsw
xs1n V2N l1n P1 P1B VDD VSS tgate
xsd1n VCM l1n P2 P2B VDD VSS tgate
xsv1n r1n VCM P1E VSS nsw
xsg1n r1n vgn P2E VSS nsw

* DAMPING BRANCH CQA, crossed
xsqap V1P lqap P1 P1B VDD VSS tgate
xsdqap VCM lqap P2 P2B VDD VSS tgate
xsvqap rqap VCM P1E VSS nsw
xsgqap rqap vgp P2E VSS nsw
xsqan V1N lqan P1 P1B VDD VSS tgate
xsdqan VCM lqan P2 P2B VDD VSS tgate
xsvqan rqan VCM P1E VSS nsw
xsgqan rqan vgn P2E VSS nsw

* DAMPING BRANCH CQB, cut in test mode
xsqbp V1P lqbp sn snb VDD VSS tgate
xsdqbp VCM lqbp p2q p2qb VDD VSS tgate
xsvqbp rqbp VCM p1eq VSS nsw
xsgqbp rqbp vgp p2eq VSS nsw
xsqbn V1N lqbn sn snb VDD VSS tgate
xsdqbn VCM lqbn p2q p2qb VDD VSS tgate
xsvqbn rqbn VCM p1eq VSS nsw
xsgqbn rqbn vgn p2eq VSS nsw

* CAPACITOR ARRAYS (written by circuit/arrays.py)
* Every unit is an instance of its own, because the kit draws one mismatch sample per instance and copies
* made with m would share it. Change the counts in the script and run it again.
* C2, integrating, k = C1/C2: 49 units a side
xc2p_1 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_2 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_3 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_4 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_5 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_6 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_7 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_8 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_9 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_10 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_11 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_12 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_13 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_14 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_15 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_16 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_17 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_18 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_19 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_20 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_21 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_22 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_23 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_24 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_25 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_26 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_27 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_28 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_29 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_30 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_31 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_32 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_33 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_34 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_35 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_36 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_37 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_38 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_39 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_40 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_41 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_42 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_43 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_44 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_45 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_46 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_47 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_48 vgn V1P cap_cmim w=8.11u l=8.11u
xc2p_49 vgn V1P cap_cmim w=8.11u l=8.11u
xc2n_1 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_2 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_3 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_4 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_5 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_6 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_7 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_8 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_9 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_10 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_11 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_12 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_13 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_14 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_15 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_16 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_17 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_18 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_19 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_20 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_21 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_22 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_23 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_24 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_25 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_26 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_27 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_28 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_29 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_30 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_31 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_32 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_33 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_34 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_35 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_36 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_37 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_38 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_39 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_40 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_41 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_42 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_43 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_44 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_45 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_46 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_47 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_48 vgp V1N cap_cmim w=8.11u l=8.11u
xc2n_49 vgp V1N cap_cmim w=8.11u l=8.11u
* Cin, input branch, DC gain Cin/C1: 9 units a side
xcinp_1 rip lip cap_cmim w=8.11u l=8.11u
xcinp_2 rip lip cap_cmim w=8.11u l=8.11u
xcinp_3 rip lip cap_cmim w=8.11u l=8.11u
xcinp_4 rip lip cap_cmim w=8.11u l=8.11u
xcinp_5 rip lip cap_cmim w=8.11u l=8.11u
xcinp_6 rip lip cap_cmim w=8.11u l=8.11u
xcinp_7 rip lip cap_cmim w=8.11u l=8.11u
xcinp_8 rip lip cap_cmim w=8.11u l=8.11u
xcinp_9 rip lip cap_cmim w=8.11u l=8.11u
xcinn_1 rin lin cap_cmim w=8.11u l=8.11u
xcinn_2 rin lin cap_cmim w=8.11u l=8.11u
xcinn_3 rin lin cap_cmim w=8.11u l=8.11u
xcinn_4 rin lin cap_cmim w=8.11u l=8.11u
xcinn_5 rin lin cap_cmim w=8.11u l=8.11u
xcinn_6 rin lin cap_cmim w=8.11u l=8.11u
xcinn_7 rin lin cap_cmim w=8.11u l=8.11u
xcinn_8 rin lin cap_cmim w=8.11u l=8.11u
xcinn_9 rin lin cap_cmim w=8.11u l=8.11u
* C1, feedback branch: 9 units a side
xc1p_1 r1p l1p cap_cmim w=8.11u l=8.11u
xc1p_2 r1p l1p cap_cmim w=8.11u l=8.11u
xc1p_3 r1p l1p cap_cmim w=8.11u l=8.11u
xc1p_4 r1p l1p cap_cmim w=8.11u l=8.11u
xc1p_5 r1p l1p cap_cmim w=8.11u l=8.11u
xc1p_6 r1p l1p cap_cmim w=8.11u l=8.11u
xc1p_7 r1p l1p cap_cmim w=8.11u l=8.11u
xc1p_8 r1p l1p cap_cmim w=8.11u l=8.11u
xc1p_9 r1p l1p cap_cmim w=8.11u l=8.11u
xc1n_1 r1n l1n cap_cmim w=8.11u l=8.11u
xc1n_2 r1n l1n cap_cmim w=8.11u l=8.11u
xc1n_3 r1n l1n cap_cmim w=8.11u l=8.11u
xc1n_4 r1n l1n cap_cmim w=8.11u l=8.11u
xc1n_5 r1n l1n cap_cmim w=8.11u l=8.11u
xc1n_6 r1n l1n cap_cmim w=8.11u l=8.11u
xc1n_7 r1n l1n cap_cmim w=8.11u l=8.11u
xc1n_8 r1n l1n cap_cmim w=8.11u l=8.11u
xc1n_9 r1n l1n cap_cmim w=8.11u l=8.11u
* CQa, damping: 2 units a side
xcqap_1 rqap lqap cap_cmim w=8.11u l=8.11u
xcqap_2 rqap lqap cap_cmim w=8.11u l=8.11u
xcqan_1 rqan lqan cap_cmim w=8.11u l=8.11u
xcqan_2 rqan lqan cap_cmim w=8.11u l=8.11u
* CQb, damping cut in test mode: 10 units a side
xcqbp_1 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_2 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_3 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_4 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_5 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_6 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_7 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_8 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_9 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbp_10 rqbp lqbp cap_cmim w=8.11u l=8.11u
xcqbn_1 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_2 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_3 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_4 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_5 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_6 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_7 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_8 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_9 rqbn lqbn cap_cmim w=8.11u l=8.11u
xcqbn_10 rqbn lqbn cap_cmim w=8.11u l=8.11u
* END OF CAPACITOR ARRAYS
.ends int_bp
