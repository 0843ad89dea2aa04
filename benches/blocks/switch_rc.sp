Switch path time constant at the edges of the swing
.include circuit/tgate.sp

.param vcm={vdd/2}
.param high={vcm+0.15}
.param low={vcm-0.15}
.param step=10m
.param cbottom=50f
.param ctop=10f

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* INPUT BRANCH, TOP OF THE SWING
Vsrc1 src1 0 PWL(0 {high-step} 2u {high-step} 2.001u {high})
Rsrc1 src1 a1 10k
Xtg1 a1 b1 vdd 0 vdd 0 tgate
Xcin1 c1 b1 cap_cmim w=25.8u l=25.8u
Cbot1 b1 0 {cbottom}   ; bottom plate and wiring, estimate
Ctop1 c1 0 {ctop}      ; top plate wiring, estimate
Xvg1 c1 vcm vdd 0 nsw

* INPUT BRANCH, BOTTOM OF THE SWING
Vsrc2 src2 0 PWL(0 {low+step} 2u {low+step} 2.001u {low})
Rsrc2 src2 a2 10k
Xtg2 a2 b2 vdd 0 vdd 0 tgate
Xcin2 c2 b2 cap_cmim w=25.8u l=25.8u
Cbot2 b2 0 {cbottom}   ; bottom plate and wiring, estimate
Ctop2 c2 0 {ctop}      ; top plate wiring, estimate
Xvg2 c2 vcm vdd 0 nsw

* OTA OUTPUT BRANCH, TOP OF THE SWING
Vota3 a3 0 PWL(0 {high-step} 2u {high-step} 2.001u {high})
Xtg3 a3 b3 vdd 0 vdd 0 tgate
Xc3 c3 b3 cap_cmim w=25.8u l=25.8u
Cbot3 b3 0 {cbottom}   ; bottom plate and wiring, estimate
Ctop3 c3 0 {ctop}      ; top plate wiring, estimate
Xvg3 c3 vcm vdd 0 nsw

* OTA OUTPUT BRANCH, BOTTOM OF THE SWING
Vota4 a4 0 PWL(0 {low+step} 2u {low+step} 2.001u {low})
Xtg4 a4 b4 vdd 0 vdd 0 tgate
Xc4 c4 b4 cap_cmim w=25.8u l=25.8u
Cbot4 b4 0 {cbottom}   ; bottom plate and wiring, estimate
Ctop4 c4 0 {ctop}      ; top plate wiring, estimate
Xvg4 c4 vcm vdd 0 nsw

.option method=gear reltol=1e-4
.tran 1n 4u

.control
set num_threads=1
run
let across1 = v(b1) - v(c1)
let across2 = v(b2) - v(c2)
let across3 = v(b3) - v(c3)
let across4 = v(b4) - v(c4)
let rise1 = across1[0] + (across1[length(across1)-1] - across1[0]) * (1 - 1/exp(1))
let fall2 = across2[0] + (across2[length(across2)-1] - across2[0]) * (1 - 1/exp(1))
let rise3 = across3[0] + (across3[length(across3)-1] - across3[0]) * (1 - 1/exp(1))
let fall4 = across4[0] + (across4[length(across4)-1] - across4[0]) * (1 - 1/exp(1))
meas tran t1 when across1=$&rise1 rise=1
meas tran t2 when across2=$&fall2 fall=1
meas tran t3 when across3=$&rise3 rise=1
meas tran t4 when across4=$&fall4 fall=1
let start = 2.0005u
let input_rc_us = ((t1 gt t2 ? t1 : t2) - start) * 1e6
let internal_rc_us = ((t3 gt t4 ? t3 : t4) - start) * 1e6
let path_rc_us = (input_rc_us gt internal_rc_us ? input_rc_us : internal_rc_us)
print input_rc_us internal_rc_us path_rc_us
.endc
.end
