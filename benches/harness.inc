* Bench harness shared by the filter benches: references, clock, test pin and the ADC load

* REFERENCES
* VCM follows VDD/2 through 1 kOhm, as the system's reference does; IBIAS is 1 uA with 100 MOhm in parallel.
evcm vcm_source 0 vdd 0 0.5
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
ibias vdd ibias 1u
ribias vdd ibias 100meg

* CLOCK AND TEST DRIVERS
* 128 kHz, 10 ns edges, CLK high in the first half of each period (phase 1)
.param fs=128k
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n {0.5/fs-10n} {1/fs})
rclk clk_source clk 200
rtest test_source test 1k

* ADC LOAD
* 2 pF a side taken on p2 of every eighth cycle and reset to VCM between samples
vadcs adc_sample 0 pulse(0 1 {0.5/fs+100n} 10n 10n {0.5/fs-250n} {8/fs})
vadcr adc_reset 0 pulse(0 1 {1/fs+100n} 10n 10n {0.5/fs-250n} {8/fs})
ssamplep outp adcp adc_sample 0 adcswitch
ssamplen outn adcn adc_sample 0 adcswitch
sresetp adcp vcm adc_reset 0 adcswitch
sresetn adcn vcm adc_reset 0 adcswitch
cadcp adcp 0 2p
cadcn adcn 0 2p
.model adcswitch sw vt=0.5 vh=0.1 ron=1k roff=1e12
