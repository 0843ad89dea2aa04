Comparator decision store timing with the clock generator
.include circuit/tgate.sp
.include circuit/clkgen.sp
.include circuit/comparator.sp

.param vcm={vdd/2}
.param period=7.8125u
.param edge=10n
.param start=1u
.param wire=30f

* SIMULATOR AND WIRE LOADS
* 2 fF on every node stands for the wiring and junctions that the netlists leave out, as in the filter benches.
* Gear integration, because with the trapezoidal rule and steps of a few ns the StrongARM latch resolved
* some 1 to 5 mV inputs the wrong way, which a 0.2 ns step limit showed to be the simulator's. The charge
* tolerance is 0.1 fC, as in the test-mode benches, because with the default of 10 fC gear resolved 1 and 5 mV
* inputs the wrong way at ff with wcs passives.
.option cshunt=2f method=gear chgtol=1e-16

VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}
VCMS vcm 0 {vcm}

* CLOCK, TEST AND HOLD DRIVERS
VCLK clksrc 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
RCLK clksrc clk 200
VTEST testsrc 0 PWL(0 0 0.5u 0 0.51u {vdd})
RTEST testsrc test 1k
* HOLD falls in p2 of the third clock, so the first three decisions must leave CMP low.
VHOLD holdsrc 0 PWL(0 {vdd} {start+2.75*period} {vdd} {start+2.75*period+edge} 0)
RHOLD holdsrc hold 1k

XCLK vdd 0 clk test p1 p1b p1e p1eb p2 p2b p2e p2eb ckc cks clkgen
XCMP vdd 0 inp inn ckc cks test hold cmp cmpb comparator

* PHASE LINE LOADS
* Each line carries the gates of 40 switches, here as kit devices with m=.
XLN1 vcm p1 vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP1 vcm p1b vcm vload sg13_lv_pmos w=1u l=0.13u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN1E vcm p1e vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 vcm p2 vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP2 vcm p2b vcm vload sg13_lv_pmos w=1u l=0.13u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2E vcm p2e vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CW1 p1 0 {wire}
CW1B p1b 0 {wire}
CW1E p1e 0 {wire}
CW2 p2 0 {wire}
CW2B p2b 0 {wire}
CW2E p2e 0 {wire}

* DIFFERENTIAL INPUT
* One value a clock, set in p2 for the next decision, through the source resistance and hold capacitance
* of V1: three decisions under HOLD, eight of 0.5 to 5 mV in both signs, twelve within 1 mV of zero
* (uniform, drawn once with numpy's default_rng(7)), then a ramp from -1 mV to +1 mV over 16 decisions.
VDP dsrcp 0 PWL(
+ 0.0000u {vcm+2.5000m} 6.8594u {vcm+2.5000m} 6.8694u {vcm+2.5000m} 14.6719u {vcm+2.5000m}
+ 14.6819u {vcm+2.5000m} 22.4844u {vcm+2.5000m} 22.4944u {vcm+2.5000m} 30.2969u {vcm+2.5000m}
+ 30.3069u {vcm-2.5000m} 38.1094u {vcm-2.5000m} 38.1194u {vcm+1.0000m} 45.9219u {vcm+1.0000m}
+ 45.9319u {vcm-1.0000m} 53.7344u {vcm-1.0000m} 53.7444u {vcm+0.5000m} 61.5469u {vcm+0.5000m}
+ 61.5569u {vcm-0.5000m} 69.3594u {vcm-0.5000m} 69.3694u {vcm+0.2500m} 77.1719u {vcm+0.2500m}
+ 77.1819u {vcm-0.2500m} 84.9844u {vcm-0.2500m} 84.9944u {vcm+0.1250m} 92.7969u {vcm+0.1250m}
+ 92.8069u {vcm+0.3970m} 100.6094u {vcm+0.3970m} 100.6194u {vcm+0.2755m} 108.4219u {vcm+0.2755m}
+ 108.4319u {vcm-0.2750m} 116.2344u {vcm-0.2750m} 116.2444u {vcm-0.2000m} 124.0469u {vcm-0.2000m}
+ 124.0569u {vcm+0.3735m} 131.8594u {vcm+0.3735m} 131.8694u {vcm-0.4945m} 139.6719u {vcm-0.4945m}
+ 139.6819u {vcm+0.3210m} 147.4844u {vcm+0.3210m} 147.4944u {vcm+0.2970m} 155.2969u {vcm+0.2970m}
+ 155.3069u {vcm-0.0320m} 163.1094u {vcm-0.0320m} 163.1194u {vcm-0.1970m} 170.9219u {vcm-0.1970m}
+ 170.9319u {vcm-0.2215m} 178.7344u {vcm-0.2215m} 178.7444u {vcm-0.5000m} 303.7344u {vcm+0.5000m} )
VDN dsrcn 0 PWL(
+ 0.0000u {vcm-2.5000m} 6.8594u {vcm-2.5000m} 6.8694u {vcm-2.5000m} 14.6719u {vcm-2.5000m}
+ 14.6819u {vcm-2.5000m} 22.4844u {vcm-2.5000m} 22.4944u {vcm-2.5000m} 30.2969u {vcm-2.5000m}
+ 30.3069u {vcm+2.5000m} 38.1094u {vcm+2.5000m} 38.1194u {vcm-1.0000m} 45.9219u {vcm-1.0000m}
+ 45.9319u {vcm+1.0000m} 53.7344u {vcm+1.0000m} 53.7444u {vcm-0.5000m} 61.5469u {vcm-0.5000m}
+ 61.5569u {vcm+0.5000m} 69.3594u {vcm+0.5000m} 69.3694u {vcm-0.2500m} 77.1719u {vcm-0.2500m}
+ 77.1819u {vcm+0.2500m} 84.9844u {vcm+0.2500m} 84.9944u {vcm-0.1250m} 92.7969u {vcm-0.1250m}
+ 92.8069u {vcm-0.3970m} 100.6094u {vcm-0.3970m} 100.6194u {vcm-0.2755m} 108.4219u {vcm-0.2755m}
+ 108.4319u {vcm+0.2750m} 116.2344u {vcm+0.2750m} 116.2444u {vcm+0.2000m} 124.0469u {vcm+0.2000m}
+ 124.0569u {vcm-0.3735m} 131.8594u {vcm-0.3735m} 131.8694u {vcm+0.4945m} 139.6719u {vcm+0.4945m}
+ 139.6819u {vcm-0.3210m} 147.4844u {vcm-0.3210m} 147.4944u {vcm-0.2970m} 155.2969u {vcm-0.2970m}
+ 155.3069u {vcm+0.0320m} 163.1094u {vcm+0.0320m} 163.1194u {vcm+0.1970m} 170.9219u {vcm+0.1970m}
+ 170.9319u {vcm+0.2215m} 178.7344u {vcm+0.2215m} 178.7444u {vcm+0.5000m} 303.7344u {vcm-0.5000m} )
RSP dsrcp inp 10k
RSN dsrcn inn 10k
CHP inp 0 5p
CHN inn 0 5p

.tran 20n 312u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata decision.txt v(vdd) v(hold) v(inp) v(inn) v(ckc) v(cks) v(p2e) v(cmp) v(xcmp.seta) v(xcmp.setb)
.endc
.end
