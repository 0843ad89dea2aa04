* rest: test mode from rest with an offset ahead of the comparator, counting cmp edges

.include ../circuit/ota.sp
.include ../circuit/cmfb.sp
.include ../circuit/tgate.sp
.include ../circuit/clkgen.sp
.include ../circuit/bias.sp
.include ../circuit/comparator.sp
.include ../circuit/int_bp.sp
.include ../circuit/int_lp.sp
.include rest_offset.inc
.include harness.inc
.include initial.inc

vdd vdd 0 {vdd}
* TEST rises in the first p1, so the comparator's flop starts cleared, as in the oscillation bench.
vtest test_source 0 pwl(0 0 0.5u 0 0.51u {vdd})
vsrc src 0 {vdd/2}
rinp src inp 10k
rinn src inn 10k

xdut vdd 0 inp inn outp outn vcm ibias clk test cmp biquad_offset

.save v(cmp) v(xdut.v1p) v(xdut.v1n)
.tran 0.2u 1.5m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata rest.txt v(cmp) v(xdut.v1p) v(xdut.v1n)
.endc
.end
