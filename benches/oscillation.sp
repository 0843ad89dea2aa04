* oscillation: test mode with the comparator and period_counter in the loop, from the model's limit cycle

.include ../circuit/ota.sp
.include ../circuit/cmfb.sp
.include ../circuit/tgate.sp
.include ../circuit/clkgen.sp
.include ../circuit/bias.sp
.include ../circuit/comparator.sp
.include ../circuit/int_bp.sp
.include ../circuit/int_lp.sp
.include ../circuit/biquad.sp
.include harness.inc
.include counter_cosim.inc
.include oscillation_ic.inc

vdd vdd 0 {vdd}
* TEST rises in the first p1, so the comparator's flop has been cleared to the model's low decision.
vtest test_source 0 pwl(0 0 0.5u 0 0.51u {vdd})
vrstn rstn_source 0 pwl(0 0 1u 0 1.01u {vdd})
rrstn rstn_source rstn 1k
vsrc src 0 {vdd/2}
rinp src inp 10k
rinn src inn 10k

xdut vdd 0 inp inn outp outn vcm ibias clk test cmp biquad

.save v(vdd) v(cmp) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.save v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
* 3 ms holds the skipped and the eight counted periods, and done, with about 10 % to spare.
.tran 0.2u 3m

.control
set num_threads=1
* The XSPICE bridges would lower trtol to 1, which triples the timepoints; the other benches run at 7.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata oscillation.txt v(vdd) v(cmp) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
