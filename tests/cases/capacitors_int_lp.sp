* INT2 capacitors alone, for the model's netlist reader

.subckt int_lp_capacitors wgn V2P wgp V2N l3p r3p l3n r3n
XC4P wgn V2P cap_cmim W=8.11U L=8.11U M=51
XC4N wgp V2N cap_cmim W=8.11U L=8.11U M=51
xc3p r3p l3p cap_cmim w=8.11u l=8.11u m=10
xc3n r3n l3n cap_cmim w=8.11u l=8.11u m=10
.ends int_lp_capacitors
