* current: average supply current over 24 clocks of normal operation with the period counter, inputs at VCM

.include ../circuit/ota.sp
.include ../circuit/cmfb.sp
.include ../circuit/tgate.sp
.include ../circuit/clkgen.sp
.include ../circuit/bias.sp
.include ../circuit/comparator.sp
.include ../circuit/biquad.sp
.include ../circuit/period_counter.spice
.include harness.inc
.include initial.inc

vdd vdd 0 {vdd}
vtest test_source 0 0
vsrc src 0 {vdd/2}
rinp src inp 10k
rinn src inn 10k

xdut vdd 0 inp inn outp outn vcm ibias clk test hold cmp biquad

* PERIOD COUNTER
* The routed counter as the kit's standard cells, on the macro's clock, with rst_n high and TEST low, so it is
* cleared and holds HOLD high. Its leakage and the clock gate's switching on CLK are in the figure.
xcounter vdd 0 clk cmp done hold vdd test code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ period_counter

* AVERAGING WINDOW
* Clocks 13 to 37, three whole frames of the ADC load's eight-clock pattern, after the settling from the .ic.
.csparam settle={13/fs}
.csparam finish={37/fs}

.save i(vdd) v(outp) v(outn)
.tran 0.2u {37/fs}

* The bias reference is drawn from vdd, so the figure holds the 1 uA of IBIAS too.
.control
set num_threads=1
run
meas tran idd_avg avg i(vdd) from=$&settle to=$&finish
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
