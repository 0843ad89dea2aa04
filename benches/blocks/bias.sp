Bias currents, test reference and supply current
.include circuit/bias.sp

VDD vdd 0 {vdd}
VCMSRC vcmsrc 0 {vdd/2}
RCM vcmsrc vcm 1k

* REFERENCE CURRENT
IREF vdd ibias 1u
RREF vdd ibias 100meg

XDUT vdd 0 ibias vcm vrefp vrefn iota1 iota2 bias

* OTA BIAS DIODES
VM1 iota1 d1 0
XL1 d1 d1 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VM2 iota2 d2 0
XL2 d2 d2 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
op
let vref_mv = (v(vrefp) - v(vrefn)) * 1e3
let vref_mid_mv = ((v(vrefp) + v(vrefn)) / 2 - v(vcmsrc)) * 1e3
let iota1_ua = i(vm1) * 1e6
let iota2_ua = i(vm2) * 1e6
let vcm_na = (v(vcmsrc) - v(vcm)) / 1k * 1e9
let supply_ua = (-i(vdd) - i(vm1) - i(vm2)) * 1e6
let total_ua = -i(vdd) * 1e6
print vref_mv vref_mid_mv iota1_ua iota2_ua vcm_na supply_ua total_ua
.endc
.end
