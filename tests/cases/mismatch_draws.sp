* Mismatch draws of cap_cmim and sg13_lv MOS, one instance with m against separate instances

* CAPACITOR ARRAYS
* Each array is driven alone, and its capacitance is read from the AC current at 1 MHz.
vshared9 shared9 0 dc 0 ac 1
xshared9 shared9 0 cap_cmim w=8.11u l=8.11u m=9
vshared49 shared49 0 dc 0 ac 1
xshared49 shared49 0 cap_cmim w=8.11u l=8.11u m=49
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=8.11u l=8.11u
vseparate9 separate9 0 dc 0 ac 1
xseparate9 separate9 0 units9
vseparate49 separate49 0 dc 0 ac 1
xseparate49 separate49 0 units49

.subckt units9 top bottom
x1 top bottom cap_cmim w=8.11u l=8.11u
x2 top bottom cap_cmim w=8.11u l=8.11u
x3 top bottom cap_cmim w=8.11u l=8.11u
x4 top bottom cap_cmim w=8.11u l=8.11u
x5 top bottom cap_cmim w=8.11u l=8.11u
x6 top bottom cap_cmim w=8.11u l=8.11u
x7 top bottom cap_cmim w=8.11u l=8.11u
x8 top bottom cap_cmim w=8.11u l=8.11u
x9 top bottom cap_cmim w=8.11u l=8.11u
.ends units9

.subckt units49 top bottom
x1 top bottom units9
x2 top bottom units9
x3 top bottom units9
x4 top bottom units9
x5 top bottom units9
x6 top bottom cap_cmim w=8.11u l=8.11u
x7 top bottom cap_cmim w=8.11u l=8.11u
x8 top bottom cap_cmim w=8.11u l=8.11u
x9 top bottom cap_cmim w=8.11u l=8.11u
.ends units49

* MOS UNITS
* Drain current of 1 um / 4 um units at a fixed bias, per unit.
vsupply supply 0 1.2
vngate ngate 0 0.45
vpgate pgate 0 0.6
vdrain drain 0 0.6
vnone drain none 0
xnone none ngate 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
vnshared drain nshared 0
xnshared nshared ngate 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=4
vnseparate drain nseparate 0
xnseparate1 nseparate ngate 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xnseparate2 nseparate ngate 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xnseparate3 nseparate ngate 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xnseparate4 nseparate ngate 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
vnfingers drain nfingers 0
xnfingers nfingers ngate 0 0 sg13_lv_nmos w=4u l=4u ng=4 m=1
vpshared drain pshared 0
xpshared pshared pgate supply supply sg13_lv_pmos w=1u l=4u ng=1 m=4
vpseparate drain pseparate 0
xpseparate1 pseparate pgate supply supply sg13_lv_pmos w=1u l=4u ng=1 m=1
xpseparate2 pseparate pgate supply supply sg13_lv_pmos w=1u l=4u ng=1 m=1
xpseparate3 pseparate pgate supply supply sg13_lv_pmos w=1u l=4u ng=1 m=1
xpseparate4 pseparate pgate supply supply sg13_lv_pmos w=1u l=4u ng=1 m=1

.control
set num_threads=1
op
let nmos_one_na = i(vnone) * 1e9
let nmos_shared_na = i(vnshared) * 1e9 / 4
let nmos_separate_na = i(vnseparate) * 1e9 / 4
let nmos_fingers_na = i(vnfingers) * 1e9 / 4
let pmos_shared_na = -i(vpshared) * 1e9 / 4
let pmos_separate_na = -i(vpseparate) * 1e9 / 4
print nmos_one_na nmos_shared_na nmos_separate_na nmos_fingers_na pmos_shared_na pmos_separate_na
ac lin 1 1meg 1meg
let unit_ff = abs(imag(i(vunit))) / (2 * pi * 1meg) * 1e15
let shared9_ff = abs(imag(i(vshared9))) / (2 * pi * 1meg) * 1e15
let shared49_ff = abs(imag(i(vshared49))) / (2 * pi * 1meg) * 1e15
let separate9_ff = abs(imag(i(vseparate9))) / (2 * pi * 1meg) * 1e15
let separate49_ff = abs(imag(i(vseparate49))) / (2 * pi * 1meg) * 1e15
let ratio_shared_ppm = (shared9_ff / shared49_ff * 49 / 9 - 1) * 1e6
let ratio_separate_ppm = (separate9_ff / separate49_ff * 49 / 9 - 1) * 1e6
print unit_ff shared9_ff shared49_ff separate9_ff separate49_ff ratio_shared_ppm ratio_separate_ppm
.endc
.end
