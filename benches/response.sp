* response: 2 and 4 kHz tones of 0.1 Vpp differential each, gains over a coherent 0.5 ms window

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
* Each tone is 50 mV peak differential, split evenly between the two sides about VCM.
vsp2 srcp sp4 sin(0 25m 2k)
vsp4 sp4 0 sin({vdd/2} 25m 4k)
vsn2 srcn sn4 sin(0 -25m 2k)
vsn4 sn4 0 sin({vdd/2} -25m 4k)
rinp srcp inp 10k
rinn srcn inn 10k

* HOLD is high in normal mode, as the counter's output is while TEST is low.
rhold vdd hold 1k
xdut vdd 0 inp inn outp outn vcm ibias clk test hold cmp biquad

.save v(srcp) v(srcn) v(outp) v(outn)
* The harness's trapezoidal rule. On the reduced extraction of the integrators it ran through at tt, ss_cold and
* ff_hot and in the eight mismatch samples at tt, at 1,030 to 1,100 Newton iterations a clock against 2,740 under
* gear at tt, with the three gains at tt within 0.002 dB of the gear run (design notes, simulator settings). An
* earlier netlist stopped one mismatch sample on VCM under this rule. KLU factors the extracted integrators'
* matrix in half the time.
.option klu
.tran 0.2u 0.86m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata response.txt v(srcp) v(srcn) v(outp) v(outn)
.endc
.end
