Clock generator timing and supply current at 128 kHz
.include circuit/tgate.sp
.include circuit/clkgen.sp
.include circuit/comparator.sp

.param period=7.8125u
.param edge=10n
.param start=1u
.param wire=100f

VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}
VCM vcm 0 {vdd/2}
VHALF half 0 {vdd/2}

* CLOCK AND TEST DRIVERS
VCLK clksrc 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
RCLK clksrc clk 1k
VTEST testsrc 0 PWL(0 0 {start+3.25*period} 0 {start+3.25*period+edge} {vdd})
RTEST testsrc test 1k

XDUT vdd 0 clk test p1 p1b p1e p1eb p2 p2b p2e p2eb ckc cks clkgen

* SWITCH GATE LOADS
* Each line carries the gates of 40 transmission gates, both devices, on the kit
* devices with m= so that the load is exact without 160 repeated instances.
XLN1 vcm p1 vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP1 vcm p1b vcm vload sg13_lv_pmos w=1u l=0.13u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN1E vcm p1e vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP1E vcm p1eb vcm vload sg13_lv_pmos w=1u l=0.13u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 vcm p2 vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP2 vcm p2b vcm vload sg13_lv_pmos w=1u l=0.13u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2E vcm p2e vcm 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP2E vcm p2eb vcm vload sg13_lv_pmos w=1u l=0.13u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CW1 p1 0 {wire}     ; phase line wiring, estimate
CW1B p1b 0 {wire}   ; phase line wiring, estimate
CW1E p1e 0 {wire}   ; phase line wiring, estimate
CW1EB p1eb 0 {wire} ; phase line wiring, estimate
CW2 p2 0 {wire}     ; phase line wiring, estimate
CW2B p2b 0 {wire}   ; phase line wiring, estimate
CW2E p2e 0 {wire}   ; phase line wiring, estimate
CW2EB p2eb 0 {wire} ; phase line wiring, estimate

* COMPARATOR CLOCK LOAD
XCMP vdd 0 inp inn ckc cks test 0 cmp cmpb comparator
* The input reverses one cycle after TEST rises, so both decisions are seen.
VINP inp 0 PWL(0 {vdd/2+5m} {start+5*period} {vdd/2+5m} {start+5*period+10n} {vdd/2-5m})
VINN inn 0 {vdd/2}

.option method=gear reltol=1e-4
.tran 2n {start+6*period}

.control
set num_threads=1
run
let vh = v(half)[0]
let t0 = 1u + 4 * 7.8125u
let quarter = 7.8125u / 4

* cycle with TEST high: P1 falls, P2 rises
let td1 = t0 + quarter
meas tran p1_fall when v(p1)=$&vh fall=1 td=$&td1
meas tran p1e_fall when v(p1e)=$&vh fall=1 td=$&td1
meas tran p1b_rise when v(p1b)=$&vh rise=1 td=$&td1
meas tran p1eb_rise when v(p1eb)=$&vh rise=1 td=$&td1
meas tran p2_rise when v(p2)=$&vh rise=1 td=$&td1
meas tran p2e_rise when v(p2e)=$&vh rise=1 td=$&td1
meas tran p2b_fall when v(p2b)=$&vh fall=1 td=$&td1
meas tran p2eb_fall when v(p2eb)=$&vh fall=1 td=$&td1
meas tran ckc_rise when v(ckc)=$&vh rise=1 td=$&td1
meas tran ckc_fall when v(ckc)=$&vh fall=1 td=$&td1

* same cycle: P2 falls, P1 rises
let td2 = t0 + 3 * quarter
meas tran p2_fall when v(p2)=$&vh fall=1 td=$&td2
meas tran p2e_fall when v(p2e)=$&vh fall=1 td=$&td2
meas tran p2b_rise when v(p2b)=$&vh rise=1 td=$&td2
meas tran p2eb_rise when v(p2eb)=$&vh rise=1 td=$&td2
meas tran p1_rise when v(p1)=$&vh rise=1 td=$&td2
meas tran p1e_rise when v(p1e)=$&vh rise=1 td=$&td2
meas tran p1b_fall when v(p1b)=$&vh fall=1 td=$&td2
meas tran p1eb_fall when v(p1eb)=$&vh fall=1 td=$&td2

* TEST low, and supply current in normal mode
let quiet_end = 1u + 3 * 7.8125u
meas tran ckc_idle max v(ckc) from=0 to=$&quiet_end
meas tran clk_avg avg i(vdd) from=1.0u to=$&quiet_end

compose off1 values $&p1_fall $&p1e_fall $&p1b_rise $&p1eb_rise
compose on2 values $&p2_rise $&p2e_rise $&p2b_fall $&p2eb_fall
compose off2 values $&p2_fall $&p2e_fall $&p2b_rise $&p2eb_rise
compose on1 values $&p1_rise $&p1e_rise $&p1b_fall $&p1eb_fall
let gap12 = vecmin(on2) - vecmax(off1)
let gap21 = vecmin(on1) - vecmax(off2)
let nonoverlap_ns = (gap12 lt gap21 ? gap12 : gap21) * 1e9
let nonoverlap_max_ns = (gap12 gt gap21 ? gap12 : gap21) * 1e9
let lead1 = p1_fall - p1e_fall
let lead2 = p2_fall - p2e_fall
let early_lead_ns = (lead1 lt lead2 ? lead1 : lead2) * 1e9
let after_p1 = (ckc_rise gt p1_fall) and (ckc_rise gt p1e_fall)
let before_p2 = (ckc_fall gt ckc_rise) and (ckc_fall lt vecmin(on2))
let idle_low = ckc_idle lt 0.1 * vh
let ckc_window_ok = after_p1 and before_p2 and idle_low
let ckc_width_ns = (ckc_fall - ckc_rise) * 1e9
let ckc_margin_ns = (vecmin(on2) - ckc_fall) * 1e9
meas tran cmp_high find v(cmp) at=$&td2
let td4 = td2 + 7.8125u
meas tran cmp_low find v(cmp) at=$&td4
let comparator_ok = (cmp_high gt vh) and (cmp_low lt vh)
let supply_ua = -clk_avg * 1e6
print nonoverlap_ns nonoverlap_max_ns early_lead_ns ckc_window_ok ckc_width_ns ckc_margin_ns comparator_ok supply_ua
.endc
.end
