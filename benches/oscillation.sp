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
* The trapezoidal rule stepped over the latch's regeneration and let the store latch settle in its other state
* at any tolerance below 10 s a clock, and gear with the 1 fC charge tolerance stopped on "timestep too small" at
* a decision. Gear with 0.3 fC decided every case right over 40 clocks at ss_cold (design notes). KLU, because
* factoring the matrix of the extracted integrators took a seventh of the run with the default solver.
.option method=gear chgtol=3e-16 klu

.tran 0.2u {390/fs}

.control
set num_threads=1
* The XSPICE bridges would lower trtol to 1, which triples the timepoints; the other benches run at 7.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata oscillation.txt v(vdd) v(cmp) v(hold) v(xdut.cks) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
