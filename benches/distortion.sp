* distortion: 2 kHz tone for 0.5 Vpp differential out, THD of the p2 samples over whole periods

.include ../circuit/ota.sp
.include ../circuit/cmfb.sp
.include ../circuit/tgate.sp
.include ../circuit/clkgen.sp
.include ../circuit/bias.sp
.include ../circuit/comparator.sp
.include ../circuit/biquad.sp
.include harness.inc
.include initial.inc

vdd vdd 0 {vdd}
vtest test_source 0 0

* SOURCE
* 0.28 V peak differential in, for about 0.54 Vpp differential out at the 2 kHz gain
vsp srcp 0 sin({vdd/2} 140m 2k)
vsn srcn 0 sin({vdd/2} -140m 2k)
rinp srcp inp 10k
rinn srcn inn 10k

* HOLD is high in normal mode, as the counter's output is while TEST is low.
rhold vdd hold 1k
xdut vdd 0 inp inn outp outn vcm ibias clk test hold cmp biquad

.save v(outp) v(outn)
* The harness's trapezoidal rule, as in the response bench (design notes, simulator settings). An earlier
* netlist stopped here at ss_cold on VCM under this rule; the reduced extraction runs through at every corner.
* KLU factors the extracted integrators' matrix in half the time.
.option klu
.tran 0.2u 0.86m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata distortion.txt v(outp) v(outn)
.endc
.end
