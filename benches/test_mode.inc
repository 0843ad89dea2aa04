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

.save v(vdd) v(cmp) v(hold) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save v(code8) v(code9) v(xdut.cks) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
