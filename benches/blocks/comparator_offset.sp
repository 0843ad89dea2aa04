Comparator offset, decision time and reset current
.include circuit/comparator.sp

.param vcm={vdd/2}
.param span=24m   ; differential, -12 mV to +12 mV
.param period=1u
.param ramp_start=2u
.param ramp_end=62u
.param source=10k
.param hold=5p

VDD vdd 0 {vdd}
VCLOCK vclock 0 {vdd}

* COMPARATOR CLOCKS
* CKC rises at 0.5 us plus whole periods, and the store pulse CKS comes 15 ns later, as the clock generator's
* does, well after the latch has regenerated.
VCK cksrc 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
XCKB ckc cksrc vclock 0 sg13g2_buf_2
VST stsrc 0 PULSE(0 {vdd} {period/2+15n} 1n 1n 10n {period})
XSTB cks stsrc vclock 0 sg13g2_buf_2

* INPUT RAMP
* The inputs come through the integrator's hold capacitance and a source resistance,
* so that kickback settles as it will on V1.
VDP dsrcp 0 PWL(0 {vcm-span/4} {ramp_start} {vcm-span/4} {ramp_end} {vcm+span/4} 64.2u {vcm+span/4} 64.21u {vcm-span/4})
VDN dsrcn 0 PWL(0 {vcm+span/4} {ramp_start} {vcm+span/4} {ramp_end} {vcm-span/4} 64.2u {vcm-span/4} 64.21u {vcm+span/4})
RSP dsrcp inp {source}
RSN dsrcn inn {source}
CHP inp 0 {hold}
CHN inn 0 {hold}

XDUT vdd 0 inp inn ckc cks vdd 0 cmp cmpb comparator

* The default charge tolerance of 10 fC let 4 of 60 mismatch runs stop with "timestep too small" inside the
* clock buffer at a CKC edge; 0.1 fC resolves the cells' internal nodes. The print step is left at 20 ns,
* since ngspice also takes it as the largest timestep.
.option method=gear chgtol=1e-16
.tran 20n 66u

.control
set num_threads=1
run
let vh = 0.5 * v(vdd)[0]
meas tran flip when v(cmp)=$&vh rise=1 td=2u
let first_edge = 0.5005u
let cycle = floor((flip - first_edge) / 1u)
let sampled = first_edge + cycle * 1u
let slope = 24m / (62u - 2u)
if cycle lt 3
  echo "Error: the comparator flipped before the ramp, so its offset is below -12 mV"
end
let offset_mv = (-12m + (sampled - 2u) * slope - slope * 1u / 2) * 1e3
meas tran late_fall when v(cmp)=$&vh fall=1 td=64.3u
let decision_ns = (late_fall - 64.5005u) * 1e9
meas tran reset_avg avg i(vdd) from=63.1u to=63.45u
let reset_na = -reset_avg * 1e9
print offset_mv decision_ns reset_na
.endc
.end
