* Test mode from rest: TEST raised from normal mode with the input at VCM, the period counter in the loop

.include harness.inc
.include counter_cosim.inc
.include initial.inc

vdd vdd 0 {vdd}
* TEST rises just after CLK at the start of the third clock, while CLK is high, so the counter's clock gate
* passes it at the next CLK fall and HOLD clears the decisions of clocks 2 to 9, as on the part.
.param test_rise={2/fs+100n}
vtest test_source 0 pwl(0 0 {test_rise} 0 {test_rise+10n} {vdd})
vrstn rstn_source 0 pwl(0 0 1u 0 1.01u {vdd})
rrstn rstn_source rstn 1k
vsrc src 0 {vdd/2}
rinp src inp 10k
rinn src inn 10k

* NEWTON TOLERANCES
* Simulator control: a voltage tolerance of 10 uV, against the default 1 uV, and a charge tolerance of 1 fC,
* against the harness's default 10 fC. With the guard below, trtol 14 and 10 fC the run at ss_cold stopped on
* "timestep too small" at the CLK rise of clock 10, after one Newton attempt diverged (rppd nodes past their
* vmax) and every retry started from it; 10 uV removed that stop. On the redrawn integrators the run at ff_hot
* stopped the same way 2 ns after the CLK fall of clock 79, on the rise of the comparator's clock CKC, and with
* 1 fC it ran through with every decision right. 1 fC costs about a fifth more iterations (design notes,
* simulator settings). 10 uV is a hundredth of the smallest input the latch must decide.
.option vntol=1e-5 chgtol=1e-15

* TIMESTEP GUARD
* A simulator control, not a load: each guard node is driven by its own behavioural source, carries 1 pF to
* ground and touches no circuit node. ngspice's truncation-error check of a capacitor whose voltage is a sine of
* angular frequency w allows steps of about 1/w at trtol 14 (the test-mode decks' xtrtol), so sines switched on
* in a window bound the step there without a breakpoint. Three phases 60 degrees apart keep the bound nearly
* even over a period; with two, a fifth of the guard's steps were rejected. The former guard put pulse corners
* every 1 ns and every 5 ns, and each breakpoint restarted the rule at first order with a tenth of the gap as
* its first step, about 150 timepoints a clock (design notes, simulator settings).
* - 0.3 ns steps from 10 to 31 ns after each CLK fall, across the rise of CKC and the latch's regeneration
*   (0.3 ns time constant). A longer step there returned the growing mode with its sign reversed.
* - 2 ns steps from 28 to 72 ns after each CLK fall (the window delay's output and the fall of CKC) and from
*   78 to 98 ns after each CLK rise (the start of phase 1), because a long step across those edges was followed
*   by Newton's iteration failing at every retry ("timestep too small" at ss_cold).
* Each window opens at the end of a CLK edge, where the steps are still short, and the phase-1 window sweeps its
* frequency up from 10 ns steps. A sine first met with steps longer than about its period is sampled at
* nearly one phase and bounds nothing; at trtol 20 the steps grew that long even inside a window.
.param guard_latch_w = {1/0.3n}
.param guard_edge_w = {1/2n}
.param guard_sweep_w = {1/10n}
.param guard_sweep_time = 42.25n   $ from 10 ns to 2 ns steps between 10 and 78 ns after the CLK rise
.func clock_phase(t) {t - floor(t*fs)/fs}
.func guard_envelope(x, start, width) {u(x - start)*u(start + width - x)*pow(sin(pi*(x - start)/width), 2)}
.func sweep_phase(x) {guard_sweep_w*guard_sweep_time*(exp((min(x, 78n) - 10n)/guard_sweep_time) - 1) + guard_edge_w*max(x - 78n, 0)}
blatch1 guard_latch1 0 v = guard_envelope(clock_phase(time), 0.5/fs + 10n, 21n)*sin(guard_latch_w*time)
blatch2 guard_latch2 0 v = guard_envelope(clock_phase(time), 0.5/fs + 10n, 21n)*sin(guard_latch_w*time + pi/3)
blatch3 guard_latch3 0 v = guard_envelope(clock_phase(time), 0.5/fs + 10n, 21n)*sin(guard_latch_w*time + 2*pi/3)
bwindow1 guard_window1 0 v = guard_envelope(clock_phase(time), 0.5/fs + 28n, 44n)*sin(guard_edge_w*time)
bwindow2 guard_window2 0 v = guard_envelope(clock_phase(time), 0.5/fs + 28n, 44n)*sin(guard_edge_w*time + pi/3)
bwindow3 guard_window3 0 v = guard_envelope(clock_phase(time), 0.5/fs + 28n, 44n)*sin(guard_edge_w*time + 2*pi/3)
bphase1 guard_phase1 0 v = guard_envelope(clock_phase(time), 10n, 88n)*sin(sweep_phase(clock_phase(time)))
bphase2 guard_phase2 0 v = guard_envelope(clock_phase(time), 10n, 88n)*sin(sweep_phase(clock_phase(time)) + pi/3)
bphase3 guard_phase3 0 v = guard_envelope(clock_phase(time), 10n, 88n)*sin(sweep_phase(clock_phase(time)) + 2*pi/3)
clatch1 guard_latch1 0 1p
clatch2 guard_latch2 0 1p
clatch3 guard_latch3 0 1p
cwindow1 guard_window1 0 1p
cwindow2 guard_window2 0 1p
cwindow3 guard_window3 0 1p
cphase1 guard_phase1 0 1p
cphase2 guard_phase2 0 1p
cphase3 guard_phase3 0 1p

.save v(vdd) v(cmp) v(hold) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save v(code8) v(code9) v(xdut.cks) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
