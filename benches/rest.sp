* rest: the oscillation bench with a source ahead of the comparator's plus input

.include ../circuit/ota.sp
.include ../circuit/cmfb.sp
.include ../circuit/tgate.sp
.include ../circuit/clkgen.sp
.include ../circuit/bias.sp
.include ../circuit/comparator.sp
.include rest_offset.inc
.include test_mode.inc

xdut vdd 0 inp inn outp outn vcm ibias clk test hold cmp biquad_offset

* The harness's trapezoidal rule, with the timestep guard of test_mode.inc across the latch's regeneration and
* the logic edges. Without the guard a step of 2 to 3 ns spanned the rise of CKC and the latch regenerated the
* wrong way, and gear integration needed a 0.3 fC charge tolerance and twice the iterations to decide right
* (design notes, simulator settings). KLU, because factoring the matrix of the extracted integrators took a
* seventh of the run with the default solver.
.option klu

.tran 0.2u {390/fs}

.control
set num_threads=1
* Simulator control: trtol 14, as in the oscillation bench, for which the guard of test_mode.inc is sized
set xtrtol=14
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata rest.txt v(vdd) v(cmp) v(hold) v(xdut.cks) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
