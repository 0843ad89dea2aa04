* INT1 capacitors alone, for the model's netlist reader

.subckt int_bp_capacitors lip rip l1p r1p lqap rqap lqbp rqbp vgn V1P lin rin l1n r1n lqan rqan lqbn rqbn vgp V1N
xc2p_1 vgn V1P cap_cmim w=8.11u l=8.11u m=17
xc2p_2 vgn V1P cap_cmim w=8.11u l=8.11u m=17
xc2p_3 vgn V1P cap_cmim w=8.11u l=8.11u m=17
xc2n vgp V1N cap_cmim w=8.11u l=8.11u m=51
xcinp_1 rip lip cap_cmim w=8.11u l=8.11u
xcinp_2 rip lip cap_cmim w=8.11u l=8.11u
xcinp_3 rip lip cap_cmim w=8.11u l=8.11u
xcinp_4 rip lip cap_cmim w=8.11u l=8.11u
xcinp_5 rip lip cap_cmim w=8.11u l=8.11u
xcinp_6 rip lip cap_cmim w=8.11u l=8.11u
xcinp_7 rip lip cap_cmim w=8.11u l=8.11u
xcinp_8 rip lip cap_cmim w=8.11u l=8.11u
xcinp_9 rip lip cap_cmim w=8.11u l=8.11u
xcinp_10 rip lip cap_cmim w=8.11u l=8.11u
xcinn rin lin cap_cmim w=8.11u l=8.11u m=10
xc1p r1p l1p cap_cmim w=8.11u l=8.11u m=10
xc1n r1n l1n cap_cmim w=8.11u l=8.11u m=10
xcqap rqap lqap cap_cmim w=8.11u l=8.11u m=2
xcqan rqan lqan cap_cmim w=8.11u l=8.11u m=2
xcqbp rqbp lqbp cap_cmim
+ w=8.11u l=8.11u m=12
xcqbn_1 rqbn lqbn cap_cmim w=8.11u l=8.11u m=2
XCQBN_2 rqbn lqbn cap_cmim w=8.11u l=8.11u m=10
.ends int_bp_capacitors
