* INT1 capacitors alone, for the model's netlist reader

.subckt int_bp_capacitors lip rip l1p r1p lqap rqap lqbp rqbp vgn V1P lin rin l1n r1n lqan rqan lqbn rqbn vgp V1N
xc2p vgn V1P cap_cmim w=8.11u l=8.11u m=51
xc2n vgp V1N cap_cmim w=8.11u l=8.11u m=51
xcinp rip lip cap_cmim w=8.11u l=8.11u m=10
xcinn rin lin cap_cmim w=8.11u l=8.11u m=10
xc1p r1p l1p cap_cmim w=8.11u l=8.11u m=10
xc1n r1n l1n cap_cmim w=8.11u l=8.11u m=10
xcqap rqap lqap cap_cmim w=8.11u l=8.11u m=2
xcqan rqan lqan cap_cmim w=8.11u l=8.11u m=2
xcqbp rqbp lqbp cap_cmim
+ w=8.11u l=8.11u m=12
xcqbn rqbn lqbn cap_cmim w=8.11u l=8.11u m=12
.ends int_bp_capacitors
