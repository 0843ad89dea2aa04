* The macro with a voltage source ahead of the comparator's plus input, for the start from rest with an offset
.param offset=0
.subckt biquad_offset VDD VSS INP INN OUTP OUTN VCM IBIAS CLK TEST HOLD CMP
xclk VDD VSS CLK TEST p1 p1b p1e p1eb p2 p2b p2e p2eb ckc cks clkgen
xbias VDD VSS IBIAS VCM vrefp vrefn iota1 iota2 bias
xint1 VDD VSS INP INN vrefp vrefn OUTP OUTN v1p v1n VCM iota1 TEST CMP cmpb
+ p1 p1b p1e p2 p2b p2e int_bp
xint2 VDD VSS v1p v1n OUTP OUTN VCM iota2 p1 p1b p1e p2 p2b p2e int_lp
voffset v1p_offset v1p {offset}
xcmp VDD VSS v1p_offset v1n ckc cks TEST HOLD CMP cmpb comparator
.ends biquad_offset
