* oscillation: test mode from rest with the comparator, its start hold and period_counter in the loop

.include ../circuit/ota.sp
.include ../circuit/cmfb.sp
.include ../circuit/tgate.sp
.include ../circuit/clkgen.sp
.include ../circuit/bias.sp
.include ../circuit/comparator.sp
.include ../circuit/biquad.sp
.include test_mode.inc

xdut vdd 0 inp inn outp outn vcm ibias clk test hold cmp biquad

* The first cmp rise comes near clock 20 and done near clock 376 (the model's 35-clock period), so 390 clocks
* leave a margin of about two periods of 36 clocks.
* The harness's trapezoidal rule, with the timestep guard of test_mode.inc across the latch's regeneration and
* the logic edges. Without the guard a step of 2 to 3 ns spanned the rise of CKC and the latch regenerated the
* wrong way, and gear integration needed a 0.3 fC charge tolerance and twice the iterations to decide right
* (design notes, simulator settings). KLU, because factoring the matrix of the extracted integrators took a
* seventh of the run with the default solver.
.option klu

.tran 0.2u {390/fs}

.control
set num_threads=1
* Simulator control: trtol 14, twice the default, so the truncation-error check allows steps about 1.4 times
* as long. The guard of test_mode.inc is sized for it and holds the short steps where the decisions need them.
* Without xtrtol the XSPICE bridges would lower trtol to 1, which triples the timepoints.
set xtrtol=14
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata oscillation.txt v(vdd) v(cmp) v(hold) v(xdut.cks) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
