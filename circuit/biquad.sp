* belwood-biquad analog macro

.subckt biquad VDD VSS INP INN OUTP OUTN VCM IBIAS CLK TEST HOLD CMP

* CLOCKS AND BIAS
xclk VDD VSS CLK TEST p1 p1b p1e p1eb p2 p2b p2e p2eb ckc cks clkgen
xbias VDD VSS IBIAS VCM vrefp vrefn iota1 iota2 bias

* FILTER
xint1 VDD VSS INP INN vrefp vrefn OUTP OUTN v1p v1n VCM iota1 TEST CMP cmpb
+ p1 p1b p1e p2 p2b p2e int_bp
xint2 VDD VSS v1p v1n OUTP OUTN VCM iota2 p1 p1b p1e p2 p2b p2e int_lp

* TEST COMPARATOR
xcmp VDD VSS v1p v1n ckc cks TEST HOLD CMP cmpb comparator

* WIRE LOADS (estimates)
* Phase lines from the clock generator to both integrator cells, about 300 um of Metal2 each; the wiring
* inside the cells is in their extraction.
cwp1 p1 VSS 30f
cwp1b p1b VSS 30f
cwp1e p1e VSS 30f
cwp2 p2 VSS 30f
cwp2b p2b VSS 30f
cwp2e p2e VSS 30f
cwvrefp vrefp VSS 20f
cwvrefn vrefn VSS 20f
.ends biquad
