* INT2: lowpass integrator, samples V1 on p2 and integrates on p1

.subckt int_lp VDD VSS V1P V1N V2P V2N VCM IB P1 P1B P1E P2 P2B P2E

* AMPLIFIER
xota VDD VSS wgp wgn V2P V2N cmo vbn IB ota
xcmfb VDD VSS V2P V2N VCM vbn cmo P1 P1B P2 P2B cmfb

* INPUT BRANCH C3
* C3 takes V1 at the fall of P2E, after INT1 has settled, which gives the LDI loop its one-sample delay.
xs3p V1P l3p P2 P2B VDD VSS tgate
xsd3p VCM l3p P1 P1B VDD VSS tgate
xsv3p r3p VCM P2E VSS nsw
xsg3p r3p wgn P1E VSS nsw
xs3n V1N l3n P2 P2B VDD VSS tgate
xsd3n VCM l3n P1 P1B VDD VSS tgate
xsv3n r3n VCM P2E VSS nsw
xsg3n r3n wgp P1E VSS nsw

* CAPACITOR ARRAYS (written by circuit/arrays.py)
* Every unit is an instance of its own, because the kit draws one mismatch sample per instance and copies
* made with m would share it. Change the counts in the script and run it again.
* C4, integrating, k = C3/C4: 49 units a side
xc4p_1 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_2 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_3 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_4 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_5 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_6 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_7 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_8 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_9 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_10 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_11 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_12 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_13 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_14 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_15 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_16 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_17 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_18 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_19 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_20 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_21 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_22 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_23 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_24 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_25 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_26 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_27 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_28 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_29 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_30 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_31 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_32 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_33 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_34 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_35 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_36 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_37 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_38 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_39 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_40 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_41 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_42 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_43 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_44 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_45 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_46 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_47 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_48 wgn V2P cap_cmim w=8.11u l=8.11u
xc4p_49 wgn V2P cap_cmim w=8.11u l=8.11u
xc4n_1 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_2 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_3 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_4 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_5 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_6 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_7 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_8 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_9 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_10 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_11 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_12 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_13 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_14 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_15 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_16 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_17 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_18 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_19 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_20 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_21 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_22 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_23 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_24 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_25 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_26 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_27 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_28 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_29 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_30 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_31 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_32 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_33 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_34 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_35 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_36 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_37 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_38 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_39 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_40 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_41 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_42 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_43 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_44 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_45 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_46 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_47 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_48 wgp V2N cap_cmim w=8.11u l=8.11u
xc4n_49 wgp V2N cap_cmim w=8.11u l=8.11u
* C3, input branch: 9 units a side
xc3p_1 r3p l3p cap_cmim w=8.11u l=8.11u
xc3p_2 r3p l3p cap_cmim w=8.11u l=8.11u
xc3p_3 r3p l3p cap_cmim w=8.11u l=8.11u
xc3p_4 r3p l3p cap_cmim w=8.11u l=8.11u
xc3p_5 r3p l3p cap_cmim w=8.11u l=8.11u
xc3p_6 r3p l3p cap_cmim w=8.11u l=8.11u
xc3p_7 r3p l3p cap_cmim w=8.11u l=8.11u
xc3p_8 r3p l3p cap_cmim w=8.11u l=8.11u
xc3p_9 r3p l3p cap_cmim w=8.11u l=8.11u
xc3n_1 r3n l3n cap_cmim w=8.11u l=8.11u
xc3n_2 r3n l3n cap_cmim w=8.11u l=8.11u
xc3n_3 r3n l3n cap_cmim w=8.11u l=8.11u
xc3n_4 r3n l3n cap_cmim w=8.11u l=8.11u
xc3n_5 r3n l3n cap_cmim w=8.11u l=8.11u
xc3n_6 r3n l3n cap_cmim w=8.11u l=8.11u
xc3n_7 r3n l3n cap_cmim w=8.11u l=8.11u
xc3n_8 r3n l3n cap_cmim w=8.11u l=8.11u
xc3n_9 r3n l3n cap_cmim w=8.11u l=8.11u
* END OF CAPACITOR ARRAYS
.ends int_lp
