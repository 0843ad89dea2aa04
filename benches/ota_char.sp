* belwood-biquad OTA characterisation, slew and clocked CMFB settling in the OTA1 integrating load
.include circuit/ota.sp
.include circuit/cmfb.sp

* SUPPLIES, BIAS AND CLOCKS
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ib 0.25u
vp1 p1 0 pulse(0 {vdd} 50n 10n 10n 3.79u 7.8125u)
vp1b p1b 0 pulse({vdd} 0 50n 10n 10n 3.79u 7.8125u)
vp2 p2 0 pulse(0 {vdd} 3.9563u 10n 10n 3.79u 7.8125u)
vp2b p2b 0 pulse({vdd} 0 3.9563u 10n 10n 3.79u 7.8125u)

* OTA WITH ITS CMFB
xota vdd 0 inp inn outp outn cmo vbn ib ota
xcmfb vdd 0 outp outn vcm vbn cmo p1 p1b p2 p2b cmfb

* INTEGRATOR LOAD
* C2 (51 units) in feedback, the same as the input capacitor, so a 0.25 V step gives the full 0.25 V out.
* C3 (10 units) loads each output. The 10 GOhm resistors give the virtual grounds a DC path only.
xc2p outn inp cap_cmim w=8.11u l=8.11u m=51
xc2n outp inn cap_cmim w=8.11u l=8.11u m=51
rdcp outn inp 10g
rdcn outp inn 10g
xcinp srcp inp cap_cmim w=8.11u l=8.11u m=51
xcinn srcn inn cap_cmim w=8.11u l=8.11u m=51
xc3p outp vcm cap_cmim w=8.11u l=8.11u m=10
xc3n outn vcm cap_cmim w=8.11u l=8.11u m=10
cwirep inp 0 20f $ wire estimate
cwiren inn 0 20f $ wire estimate
cwireop outp 0 20f $ wire estimate
cwireon outn 0 20f $ wire estimate

* STEP SOURCE
* The step comes after the CMFB has settled from CMO at VDD/4.
vstepp stepp vcm pwl(0 0 80u 0 80.01u 0.125 100u 0.125 100.01u -0.125)
vstepn stepn vcm pwl(0 0 80u 0 80.01u -0.125 100u -0.125 100.01u 0.125)
rsrcp stepp srcp 10k
rsrcn stepn srcn 10k

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.ic v(cmo)={vdd/4}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 120u
let vdiff = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran vocm_settled avg vocm from=64.0625u to=79.6875u
wrdata ota_char_vocm.txt vocm
meas tran step_out avg vdiff from=95u to=99.9u
meas tran fall_start when vdiff=0.15 fall=1 from=100u
meas tran fall_end when vdiff=-0.15 fall=1 from=100u
let vocm_error_mv = 1000*vocm_settled
let slew_v_per_us = 0.3e-6/(fall_end - fall_start)
meas tran idd avg i(vdd) from=64.0625u to=79.6875u
let idd_ua = -1e6*idd
echo "vocm_error_mv = $&vocm_error_mv"
echo "step_out_v = $&step_out"
echo "slew_v_per_us = $&slew_v_per_us"
echo "idd_ota_ua = $&idd_ua"
if abs(vocm_error_mv) > 10
  echo "Error: output common mode is $&vocm_error_mv mV from VCM after 8 clock cycles"
end
.endc
.end
