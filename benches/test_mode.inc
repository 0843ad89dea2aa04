* Test mode from rest: TEST raised from normal mode with the input at VCM, the period counter in the loop

.include harness.inc
.include counter_cosim.inc
.include initial.inc

vdd vdd 0 {vdd}
* TEST rises just after CLK at the start of the third clock, while the counter's clock is low, so the first
* gated counter clock comes a quarter period later and HOLD clears the first 8 decisions of the loop.
.param test_rise={2/fs+100n}
vtest test_source 0 pwl(0 0 {test_rise} 0 {test_rise+10n} {vdd})
vrstn rstn_source 0 pwl(0 0 1u 0 1.01u {vdd})
rrstn rstn_source rstn 1k
vsrc src 0 {vdd/2}
rinp src inp 10k
rinn src inn 10k

* TIMESTEP GUARD
* Sources that drive only a resistor each. The corners of their pulses are breakpoints, where ngspice lands a
* timepoint and restarts with a first step of a tenth of the gap to the next one. Every 1 ns from 12 to 31 ns
* after each CLK fall, across the rise of CKC (16 to 21 ns) and the latch's regeneration, the steps stay below
* the 0.3 ns regeneration time constant. Without this the trapezoidal rule took one step of 2 to 3 ns across
* the regeneration and returned the growing mode with its sign reversed (2 to 16 of some 30 decisions stored
* wrong in 40 clocks). Every 5 ns from 40 to 70 ns after each CLK fall (the window delay's output and the fall
* of CKC) and from 80 to 95 ns after each CLK rise (the start of phase 1), because a step across those edges
* was followed by Newton's iteration failing at every retry ("timestep too small" at ss_cold). With both, 390
* clocks at tt, ss_cold and ff_hot stored every decision right at about 2,000 Newton iterations a clock, against
* 4,500 under gear at 0.3 fC (design notes, simulator settings). They are a simulator control, not a load: each
* pulse source sees 1 MOhm to ground and nothing else.
vlatch1 latch1 0 pulse(0 1 {0.5/fs+12n} 1n 1n 1n {1/fs})
vlatch2 latch2 0 pulse(0 1 {0.5/fs+16n} 1n 1n 1n {1/fs})
vlatch3 latch3 0 pulse(0 1 {0.5/fs+20n} 1n 1n 1n {1/fs})
vlatch4 latch4 0 pulse(0 1 {0.5/fs+24n} 1n 1n 1n {1/fs})
vlatch5 latch5 0 pulse(0 1 {0.5/fs+28n} 1n 1n 1n {1/fs})
vwindow1 window1 0 pulse(0 1 {0.5/fs+40n} 5n 5n 5n {1/fs})
vwindow2 window2 0 pulse(0 1 {0.5/fs+55n} 5n 5n 5n {1/fs})
vphase1 phase1 0 pulse(0 1 80n 5n 5n 5n {1/fs})
rlatch1 latch1 0 1meg
rlatch2 latch2 0 1meg
rlatch3 latch3 0 1meg
rlatch4 latch4 0 1meg
rlatch5 latch5 0 1meg
rwindow1 window1 0 1meg
rwindow2 window2 0 1meg
rphase1 phase1 0 1meg

.save v(vdd) v(cmp) v(hold) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save v(code8) v(code9) v(xdut.cks) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
