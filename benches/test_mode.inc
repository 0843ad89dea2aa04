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
* timepoint and restarts with a short first-order step: every 2.5 ns from 10 to 80 ns after each CLK fall (rise
* of CKC, the decision store, the end of the comparator's window, the start of phase 2) and from 40 to 100 ns
* after each CLK rise (the start of phase 1). Without them a step of 2 to 5 ns spanned the logic edges at the
* end of the comparator's window, after which Newton's iteration failed at every retry and the run stopped with
* "timestep too small" (the CI runs at ss_cold, and 12 of 16 stops in the simulator-settings study). With them
* 40 clocks at each corner ran through at the same cost, 3.4 iterations a timepoint against 3.9 to 7.8 without,
* and the run at ss_cold passed the CI's stop at clock 21.5 (design notes, simulator settings). They are a
* simulator control, not a load: each pulse source sees 1 MOhm to ground and nothing else.
vguardf1 guardf1 0 pulse(0 1 {0.5/fs+10n} 2.5n 2.5n 2.5n {1/fs})
vguardf2 guardf2 0 pulse(0 1 {0.5/fs+20n} 2.5n 2.5n 2.5n {1/fs})
vguardf3 guardf3 0 pulse(0 1 {0.5/fs+30n} 2.5n 2.5n 2.5n {1/fs})
vguardf4 guardf4 0 pulse(0 1 {0.5/fs+40n} 2.5n 2.5n 2.5n {1/fs})
vguardf5 guardf5 0 pulse(0 1 {0.5/fs+50n} 2.5n 2.5n 2.5n {1/fs})
vguardf6 guardf6 0 pulse(0 1 {0.5/fs+60n} 2.5n 2.5n 2.5n {1/fs})
vguardf7 guardf7 0 pulse(0 1 {0.5/fs+70n} 2.5n 2.5n 2.5n {1/fs})
vguardr1 guardr1 0 pulse(0 1 40n 2.5n 2.5n 2.5n {1/fs})
vguardr2 guardr2 0 pulse(0 1 50n 2.5n 2.5n 2.5n {1/fs})
vguardr3 guardr3 0 pulse(0 1 60n 2.5n 2.5n 2.5n {1/fs})
vguardr4 guardr4 0 pulse(0 1 70n 2.5n 2.5n 2.5n {1/fs})
vguardr5 guardr5 0 pulse(0 1 80n 2.5n 2.5n 2.5n {1/fs})
vguardr6 guardr6 0 pulse(0 1 90n 2.5n 2.5n 2.5n {1/fs})
rguardf1 guardf1 0 1meg
rguardf2 guardf2 0 1meg
rguardf3 guardf3 0 1meg
rguardf4 guardf4 0 1meg
rguardf5 guardf5 0 1meg
rguardf6 guardf6 0 1meg
rguardf7 guardf7 0 1meg
rguardr1 guardr1 0 1meg
rguardr2 guardr2 0 1meg
rguardr3 guardr3 0 1meg
rguardr4 guardr4 0 1meg
rguardr5 guardr5 0 1meg
rguardr6 guardr6 0 1meg

.save v(vdd) v(cmp) v(hold) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save v(code8) v(code9) v(xdut.cks) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
