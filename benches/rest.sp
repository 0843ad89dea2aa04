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

* The trapezoidal rule stepped over the latch's regeneration and let the store latch settle in its other state
* at any tolerance below 10 s a clock, and gear with the 1 fC charge tolerance stopped on "timestep too small" at
* a decision. Gear with 0.3 fC decided every case right over 40 clocks at ss_cold (design notes). KLU, because
* factoring the matrix of the extracted integrators took a seventh of the run with the default solver.
.option method=gear chgtol=3e-16 klu

.tran 0.2u {390/fs}

.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata rest.txt v(vdd) v(cmp) v(hold) v(xdut.cks) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
