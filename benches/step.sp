* step: one-clock charge transfer of every branch of both integrators, each driven alone from a settled state

.include ../circuit/clkgen.sp
.include ../circuit/bias.sp

* SIMULATOR
* The jumps are read to a few microvolts, so the relative tolerance is tightened ten times from the default.
* The 1 fF on every node stands for the wiring of the schematic blocks around the integrators.
* KLU is used because the default sparse solver found no operating point for the extracted integrators at
* ss_cold, although the circuit is the same at DC as one that it solved.
.option rshunt=1e12 method=gear reltol=1e-4 cshunt=1e-15 klu

vdd vdd 0 {vdd}

* REFERENCES
evcm vcm_source 0 vdd 0 0.5
rvcm vcm_source vcm 100
cvcm vcm 0 100p
ibias vdd ibias 1u
ribias vdd ibias 100meg

* CLOCK AND TEST
* TEST rises in clock 22, so CQ is measured once with CQb and once with CQb parked.
.param fs=128k
.param period={1/fs}
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n {0.5/fs-10n} {1/fs})
rclk clk_source clk 200
vtest test_source 0 pwl(0 0 {22.6*period} 0 {22.6*period+10n} {vdd})
rtest test_source test 1k
vcmp cmp_source 0 0
rcmp cmp_source cmp 1k
vcmpb cmpb_source 0 {vdd}
rcmpb cmpb_source cmpb 1k

xclk vdd 0 clk test p1 p1b p1e p1eb p2 p2b p2e p2eb ckc cks clkgen
xbias vdd 0 ibias vcm vrefp_bias vrefn_bias iota1 iota2 bias

* BRANCH DRIVES
* Each drive is 0.3 V differential for exactly one sampling phase, through 10 kOhm. INT1 samples in p1,
* so its pulses span clock k from a quarter period before it; INT2 samples in p2, a half period later.
* Cin in clock 10, C1 in clock 18 (TEST low) and 30 (TEST high), C3 in clock 10. The first drive waits for
* clock 10, because at ss_cold V1 still drifts by 0.2 mV a clock in clock 6 after the start from the .ic.
.param swing=0.15
.func pulse_p1(k) {k*period-0.25*period}
.func pulse_p2(k) {k*period+0.25*period}
vinp inp_source 0 pwl(0 {vdd/2} {pulse_p1(10)} {vdd/2} {pulse_p1(10)+10n} {vdd/2+swing}
+ {pulse_p1(11)} {vdd/2+swing} {pulse_p1(11)+10n} {vdd/2})
vinn inn_source 0 pwl(0 {vdd/2} {pulse_p1(10)} {vdd/2} {pulse_p1(10)+10n} {vdd/2-swing}
+ {pulse_p1(11)} {vdd/2-swing} {pulse_p1(11)+10n} {vdd/2})
rinp inp_source inp 10k
rinn inn_source inn 10k
vfbp fbp_source 0 pwl(0 {vdd/2} {pulse_p1(18)} {vdd/2} {pulse_p1(18)+10n} {vdd/2+swing}
+ {pulse_p1(19)} {vdd/2+swing} {pulse_p1(19)+10n} {vdd/2}
+ {pulse_p1(30)} {vdd/2} {pulse_p1(30)+10n} {vdd/2+swing} {pulse_p1(31)} {vdd/2+swing} {pulse_p1(31)+10n} {vdd/2})
vfbn fbn_source 0 pwl(0 {vdd/2} {pulse_p1(18)} {vdd/2} {pulse_p1(18)+10n} {vdd/2-swing}
+ {pulse_p1(19)} {vdd/2-swing} {pulse_p1(19)+10n} {vdd/2}
+ {pulse_p1(30)} {vdd/2} {pulse_p1(30)+10n} {vdd/2-swing} {pulse_p1(31)} {vdd/2-swing} {pulse_p1(31)+10n} {vdd/2})
rfbp fbp_source fbp 10k
rfbn fbn_source fbn 10k
vlpp lpp_source 0 pwl(0 {vdd/2} {pulse_p2(10)} {vdd/2} {pulse_p2(10)+10n} {vdd/2+swing}
+ {pulse_p2(11)} {vdd/2+swing} {pulse_p2(11)+10n} {vdd/2})
vlpn lpn_source 0 pwl(0 {vdd/2} {pulse_p2(10)} {vdd/2} {pulse_p2(10)+10n} {vdd/2-swing}
+ {pulse_p2(11)} {vdd/2-swing} {pulse_p2(11)+10n} {vdd/2})
rlpp lpp_source lpp 10k
rlpn lpn_source lpn 10k

* Test mode samples VREFP and VREFN. Both are held at VCM here, so that in test mode only the damping acts.
rrefp vcm vrefp 1k
rrefn vcm vrefn 1k

* INTEGRATORS
xint1 vdd 0 inp inn vrefp vrefn fbp fbn v1p v1n vcm iota1 test cmp cmpb p1 p1b p1e p2 p2b p2e int_bp
xint2 vdd 0 lpp lpn v2p v2n vcm iota2 p1 p1b p1e p2 p2b p2e int_lp

* LOADS
* Each output carries the 0.9 pF branch of the other integrator that it feeds in the filter.
xloadv1p v1p 0 cap_cmim w=24.5u l=24.5u
xloadv1n v1n 0 cap_cmim w=24.5u l=24.5u
xloadv2p v2p 0 cap_cmim w=24.5u l=24.5u
xloadv2n v2n 0 cap_cmim w=24.5u l=24.5u

* The virtual grounds reach VCM only through open switches, so the operating point is given them and the outputs.
.ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(v2p)={vdd/2} v(v2n)={vdd/2}
.ic v(xint1.vgp)={vdd/2} v(xint1.vgn)={vdd/2} v(xint2.wgp)={vdd/2} v(xint2.wgn)={vdd/2}

.save v(inp_source) v(inn_source) v(fbp_source) v(fbn_source) v(lpp_source) v(lpn_source)
+ v(v1p) v(v1n) v(v2p) v(v2n)
.tran 50n {33*period} 0 50n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata step.txt v(inp_source) v(inn_source) v(fbp_source) v(fbn_source) v(lpp_source) v(lpn_source) v(v1p) v(v1n) v(v2p) v(v2n)
.endc
.end
