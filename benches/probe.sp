* probe: the first 40 clocks of the oscillation bench at one corner, with ngspice's resource use

.include ../circuit/ota.sp
.include ../circuit/cmfb.sp
.include ../circuit/tgate.sp
.include ../circuit/clkgen.sp
.include ../circuit/bias.sp
.include ../circuit/comparator.sp
.include ../circuit/biquad.sp
.include test_mode.inc

xdut vdd 0 inp inn outp outn vcm ibias clk test hold cmp biquad

* The simulator settings are the oscillation bench's, so that a change there is measured here.
.option klu
.save v(xdut.ckc) v(xdut.p1) v(clk)

.tran 0.2u {40/fs}

.control
set num_threads=1
set xtrtol=14
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata probe.txt v(vdd) v(cmp) v(hold) v(xdut.cks) v(xdut.ckc) v(xdut.v1p) v(xdut.v1n) v(clk) v(xdut.p1)
.endc
.end
