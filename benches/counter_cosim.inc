.param counter_threshold = {vdd / 2}

* INPUT BRIDGES
* The deck must hold RSTN or TEST low at the start of the run, because the counter's flops start
* unknown and only the clear defines them.
* The counter runs on the macro's CLK and takes CMP through its own synchroniser, as on silicon. The bridge
* delays all four inputs by a quarter clock, a bench-only delay. d_cosim cannot step back, and with the
* counter's events near the CLK edges, where ngspice rejects timepoints most often, it met "time reversal" at
* the release of HOLD (1 ns after CLK at ss_cold, 40 ns after it at tt and ff_hot). Delayed together, the inputs keep silicon's order: TEST still rises while the
* counter's clock is high, CMP is read half a clock after its last change, and HOLD still falls before the
* next decision, so HOLD clears the same 8 decisions and every period is counted on the same edges.
acounter_in [CMP TEST RSTN CLK] [counter_cmp counter_test counter_rstn counter_clk] counter_adc
.model counter_adc adc_bridge in_low = {counter_threshold} in_high = {counter_threshold}
+ rise_delay = {0.25/fs} fall_delay = {0.25/fs}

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
