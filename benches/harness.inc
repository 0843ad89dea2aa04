* Bench harness shared by the filter benches: references, clock, test pin and the ADC load

* SIMULATOR AND WIRE LOADS
* cshunt puts 1 fF from every node to ground. It stands for the wiring and junctions that the netlists leave
* out, the standard cells' inner nodes above all, which otherwise carry no capacitance at all. The 1 TOhm shunt
* is far below a switch's junction leakage. The trapezoidal rule is damped slightly (xmu 0.4, against 0.5
* undamped), because undamped it rang at the integrating-phase edge and stopped one mismatch sample of the
* response bench with "timestep too small" on VCM. The test-mode benches add a timestep guard and a trtol of
* their own.
* Simulator control: the charge tolerance is left at ngspice's default of 10 fC. The former 1 fC cost about a
* fifth more iterations for the same gains at tt and the same decisions in test mode (design notes, simulator
* settings).
.option rshunt=1e12 cshunt=1f xmu=0.4

* REFERENCES
* VCM follows VDD/2 through 100 Ohm with 100 pF of decoupling, as the system's reference does; IBIAS is
* 1 uA with 100 MOhm in parallel.
evcm vcm_source 0 vdd 0 0.5
rvcm vcm_source vcm 100
cvcm vcm 0 100p
ibias vdd ibias 1u
ribias vdd ibias 100meg

* CLOCK AND TEST DRIVERS
* 128 kHz, 10 ns edges, CLK high in the first half of each period (phase 1)
.param fs=128k
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n {0.5/fs-10n} {1/fs})
rclk clk_source clk 200
rtest test_source test 1k

* ADC LOAD
* 2 pF a side taken on p2 of every eighth cycle and reset to VCM between samples, through transmission gates
vadcs adc_sample 0 pulse(0 {vdd} {0.5/fs+100n} 10n 10n {0.5/fs-250n} {8/fs})
vadcsb adc_sample_b 0 pulse({vdd} 0 {0.5/fs+100n} 10n 10n {0.5/fs-250n} {8/fs})
vadcr adc_reset 0 pulse(0 {vdd} {1/fs+100n} 10n 10n {0.5/fs-250n} {8/fs})
vadcrb adc_reset_b 0 pulse({vdd} 0 {1/fs+100n} 10n 10n {0.5/fs-250n} {8/fs})
xsamplep outp adcp adc_sample adc_sample_b vdd 0 tgate
xsamplen outn adcn adc_sample adc_sample_b vdd 0 tgate
xresetp adcp vcm adc_reset adc_reset_b vdd 0 tgate
xresetn adcn vcm adc_reset adc_reset_b vdd 0 tgate
cadcp adcp 0 2p
cadcn adcn 0 2p
