.param counter_threshold = {vdd / 2}

* INPUT BRIDGES
* The deck must hold RSTN or TEST low at the start of the run, because the counter's flops start
* unknown and only the clear defines them.
* The counter runs on the macro's CLK and takes CMP through its own synchroniser, as on silicon. d_cosim had
* stopped with "time reversal" at timepoints rejected after CLK edges under earlier simulator settings. With
* the present ones 390 clocks at tt and ss_cold ran through (design notes, period counter).
acounter_in [CMP TEST RSTN CLK] [counter_cmp counter_test counter_rstn counter_clk] counter_adc
.model counter_adc adc_bridge in_low = {counter_threshold} in_high = {counter_threshold}

* COUNTER
* Vector bits are listed from the most significant: inputs = {cmp, test, rst_n, clk}, outputs = {hold, done, code}.
acounter [counter_cmp counter_test counter_rstn counter_clk]
+ [counter_hold counter_done counter_code9 counter_code8 counter_code7 counter_code6 counter_code5
+  counter_code4 counter_code3 counter_code2 counter_code1 counter_code0] counter_dut
.model counter_dut d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/period_counter.vvp"]

* OUTPUT BRIDGES
acounter_out [counter_hold counter_done counter_code9 counter_code8 counter_code7 counter_code6 counter_code5
+ counter_code4 counter_code3 counter_code2 counter_code1 counter_code0]
+ [HOLD DONE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] counter_dac
.model counter_dac dac_bridge out_low = 0 out_high = {vdd} t_rise = 10n t_fall = 10n
