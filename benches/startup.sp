* startup: supply ramped from zero with the clock running, time until every OTA output common mode is within 10 mV of VCM

.include ../circuit/ota.sp
.include ../circuit/cmfb.sp
.include ../circuit/tgate.sp
.include ../circuit/clkgen.sp
.include ../circuit/bias.sp
.include ../circuit/comparator.sp
.include ../circuit/biquad.sp
.include harness.inc

* At ss_cold the VCM node failed to converge at the CLK edge of 101.6 us with the default voltage tolerance of
* 1 uV. 10 uV, a thousandth of the 10 mV settling window, converges.
.option vntol=1e-5

* SUPPLY RAMP
* The ramp starts after 5 us, so the clock driver and references are already running.
vdd vdd 0 pwl(0 0 5u 0 25u {vdd})
vtest test_source 0 0
vsrc src 0 {vdd/2}
rinp src inp 10k
rinn src inn 10k

* HOLD is high in normal mode, as the counter's output is while TEST is low.
rhold vdd hold 1k
xdut vdd 0 inp inn outp outn vcm ibias clk test hold cmp biquad

.save v(vdd) v(vcm) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
.tran 0.2u 300u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.txt v(vdd) v(vcm) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
.endc
.end
