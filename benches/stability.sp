* belwood-biquad OTA stability, differential and common-mode loop gain in every phase configuration
.include circuit/ota.sp
.include circuit/cmfb.sp

* ONE OTA WITH ITS CMFB AND INTEGRATING CAPACITOR
* The loops are broken at INP/INN (differential), at CMO (output common mode) and at the load gates of the
* first stage (LOADG) by the sources placed outside.
* The 1 GOhm resistors across C2 stand in for the switches at DC only, their pole is near 30 Hz. With 10 GOhm
* the input pair's gate current of about 1.6 pA at 85 C moved the input common mode 12.6 mV from VCM at ff_hot
* with 1.08 V, past the bench's own 10 mV check. The controlled
* sources hold the sense capacitors at VCM - VBN, which is where the switched CMFB leaves them in steady state.
* Their paths are 100 MOhm, because the sink gates leak about 6 pA, which across 10 GOhm would move CMO by
* tens of mV. Their pole near 10 kHz is still far below the common-mode crossover.
.subckt stability_core VDD VCM P1 P1B P2 P2B IB INP INN FBP FBN OUTP OUTN CMO CMOFB VBN LOADGATE LOADG
xota VDD 0 INP INN OUTP OUTN CMO VBN IB LOADG LOADGATE ota_core
xcmfb VDD 0 OUTP OUTN VCM VBN CMOFB P1 P1B P2 P2B cmfb
xc2p OUTN FBP cap_cmim w=8.11u l=8.11u m=49
xc2n OUTP FBN cap_cmim w=8.11u l=8.11u m=49
rdc2p OUTN FBP 1g
rdc2n OUTP FBN 1g
rdcsp OUTP SENSEP 100meg
rdcsn OUTN SENSEN 100meg
esensep SENSEP CMOFB VCM VBN 1
esensen SENSEN CMOFB VCM VBN 1
cwirefp FBP 0 20f $ wire estimate
cwirefn FBN 0 20f $ wire estimate
cwireop OUTP 0 20f $ wire estimate
cwireon OUTN 0 20f $ wire estimate
.ends stability_core

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib1a vdd ib1a 0.25u
ib1b vdd ib1b 0.25u
ib2a vdd ib2a 0.25u
ib2b vdd ib2b 0.25u

* OTA1 IN P2, INTEGRATING
* Cin, C1 and CQa + CQb (30 units) hang on the virtual ground and C3 (9 units) samples V1.
x1a vdd vcm 0 vdd vdd 0 ib1a inp1a inn1a fbp1a fbn1a outp1a outn1a cmo1a cmofb1a vbn1a lgf1a lgr1a stability_core
xload1ai fbp1a vcm cap_cmim w=8.11u l=8.11u m=30
xload1aj fbn1a vcm cap_cmim w=8.11u l=8.11u m=30
xload1ao outp1a vcm cap_cmim w=8.11u l=8.11u m=9
xload1ap outn1a vcm cap_cmim w=8.11u l=8.11u m=9

* OTA1 IN P1, HOLDING V1
* CQa + CQb (12 units) sample V1, and the comparator input adds 20 fF a side.
x1b vdd vcm vdd 0 0 vdd ib1b inp1b inn1b fbp1b fbn1b outp1b outn1b cmo1b cmofb1b vbn1b lgf1b lgr1b stability_core
xload1bo outp1b vcm cap_cmim w=8.11u l=8.11u m=12
xload1bp outn1b vcm cap_cmim w=8.11u l=8.11u m=12
ccomp1bo outp1b 0 20f
ccomp1bp outn1b 0 20f

* OTA2 IN P1, INTEGRATING
* C3 (9 units) hangs on the virtual ground and C1 (9 units) samples V2.
x2a vdd vcm vdd 0 0 vdd ib2a inp2a inn2a fbp2a fbn2a outp2a outn2a cmo2a cmofb2a vbn2a lgf2a lgr2a stability_core
xload2ai fbp2a vcm cap_cmim w=8.11u l=8.11u m=9
xload2aj fbn2a vcm cap_cmim w=8.11u l=8.11u m=9
xload2ao outp2a vcm cap_cmim w=8.11u l=8.11u m=9
xload2ap outn2a vcm cap_cmim w=8.11u l=8.11u m=9

* OTA2 IN P2, HOLDING V2 INTO THE ADC
x2b vdd vcm 0 vdd vdd 0 ib2b inp2b inn2b fbp2b fbn2b outp2b outn2b cmo2b cmofb2b vbn2b lgf2b lgr2b stability_core
cadc2bo outp2b vcm 2p
cadc2bp outn2b vcm 2p

* LOOP BREAKS
* Each break has a series voltage source and a shunt current source, so that Middlebrook's two injections
* can be combined. The control section switches one kind on at a time.
vdp1a inp1a fbp1a dc 0 ac 0
vdn1a inn1a fbn1a dc 0 ac 0 180
idp1a 0 inp1a dc 0 ac 0
idn1a 0 inn1a dc 0 ac 0 180
vcv1a cmo1a cmofb1a dc 0 ac 0
ici1a 0 cmo1a dc 0 ac 0
vlg1a lgf1a lgr1a dc 0 ac 0
ilg1a 0 lgf1a dc 0 ac 0
vdp1b inp1b fbp1b dc 0 ac 0
vdn1b inn1b fbn1b dc 0 ac 0 180
idp1b 0 inp1b dc 0 ac 0
idn1b 0 inn1b dc 0 ac 0 180
vcv1b cmo1b cmofb1b dc 0 ac 0
ici1b 0 cmo1b dc 0 ac 0
vlg1b lgf1b lgr1b dc 0 ac 0
ilg1b 0 lgf1b dc 0 ac 0
vdp2a inp2a fbp2a dc 0 ac 0
vdn2a inn2a fbn2a dc 0 ac 0 180
idp2a 0 inp2a dc 0 ac 0
idn2a 0 inn2a dc 0 ac 0 180
vcv2a cmo2a cmofb2a dc 0 ac 0
ici2a 0 cmo2a dc 0 ac 0
vlg2a lgf2a lgr2a dc 0 ac 0
ilg2a 0 lgf2a dc 0 ac 0
vdp2b inp2b fbp2b dc 0 ac 0
vdn2b inn2b fbn2b dc 0 ac 0 180
idp2b 0 inp2b dc 0 ac 0
idn2b 0 inn2b dc 0 ac 0 180
vcv2b cmo2b cmofb2b dc 0 ac 0
ici2b 0 cmo2b dc 0 ac 0
vlg2b lgf2b lgr2b dc 0 ac 0
ilg2b 0 lgf2b dc 0 ac 0

* The input pairs have a second operating point with every output at VSS, so start the solver at VCM.
.nodeset v(outp1a)={vdd/2} v(outn1a)={vdd/2} v(inp1a)={vdd/2} v(inn1a)={vdd/2}
.nodeset v(outp1b)={vdd/2} v(outn1b)={vdd/2} v(inp1b)={vdd/2} v(inn1b)={vdd/2}
.nodeset v(outp2a)={vdd/2} v(outn2a)={vdd/2} v(inp2a)={vdd/2} v(inn2a)={vdd/2}
.nodeset v(outp2b)={vdd/2} v(outn2b)={vdd/2} v(inp2b)={vdd/2} v(inn2b)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* OPERATING POINT AND COMMON-MODE CHECK
op
wrdata stability_op.txt v(vcm) i(vdd) v(x1a.xota.x1) v(x1a.xota.x2) v(x1a.xota.refx) v(x1b.xota.x1) v(x1b.xota.x2) v(x1b.xota.refx) v(x2a.xota.x1) v(x2a.xota.x2) v(x2a.xota.refx) v(x2b.xota.x1) v(x2b.xota.x2) v(x2b.xota.refx) v(inp1a) v(inn1a) v(outp1a) v(outn1a) v(inp1b) v(inn1b) v(outp1b) v(outn1b) v(inp2a) v(inn2a) v(outp2a) v(outn2a) v(inp2b) v(inn2b) v(outp2b) v(outn2b)
foreach cfg 1a 1b 2a 2b
  let vocm_error = 1000*((v(outp$cfg) + v(outn$cfg))/2 - v(vcm))
  let vicm_error = 1000*((v(inp$cfg) + v(inn$cfg))/2 - v(vcm))
  if abs(vocm_error) > 10
    echo "Error: OTA $cfg output common mode is $&vocm_error mV from VCM"
  end
  if abs(vicm_error) > 10
    echo "Error: OTA $cfg input common mode is $&vicm_error mV from VCM"
  end
end

* VOLTAGE INJECTION
foreach cfg 1a 1b 2a 2b
  alter vdp$cfg acmag = 0.5
  alter vdn$cfg acmag = 0.5
  alter vcv$cfg acmag = 1
end
ac dec 50 1 1g
wrdata stability_voltage.txt v(inp1a) v(inn1a) v(fbp1a) v(fbn1a) v(outp1a) v(outn1a) v(cmo1a) v(cmofb1a) v(inp1b) v(inn1b) v(fbp1b) v(fbn1b) v(outp1b) v(outn1b) v(cmo1b) v(cmofb1b) v(inp2a) v(inn2a) v(fbp2a) v(fbn2a) v(outp2a) v(outn2a) v(cmo2a) v(cmofb2a) v(inp2b) v(inn2b) v(fbp2b) v(fbn2b) v(outp2b) v(outn2b) v(cmo2b) v(cmofb2b)

* CURRENT INJECTION
foreach cfg 1a 1b 2a 2b
  alter vdp$cfg acmag = 0
  alter vdn$cfg acmag = 0
  alter vcv$cfg acmag = 0
  alter idp$cfg acmag = 0.5
  alter idn$cfg acmag = 0.5
  alter ici$cfg acmag = 1
end
ac dec 50 1 1g
wrdata stability_current.txt i(vdp1a) i(vdn1a) i(vcv1a) i(vdp1b) i(vdn1b) i(vcv1b) i(vdp2a) i(vdn2a) i(vcv2a) i(vdp2b) i(vdn2b) i(vcv2b)

* FIRST-STAGE COMMON-MODE LOOP, VOLTAGE INJECTION
* The CMO break is a common-mode injection too, so the LOADG loop gets runs of its own.
foreach cfg 1a 1b 2a 2b
  alter idp$cfg acmag = 0
  alter idn$cfg acmag = 0
  alter ici$cfg acmag = 0
  alter vlg$cfg acmag = 1
end
ac dec 50 1 1g
wrdata stability_loadg_voltage.txt v(lgf1a) v(lgr1a) v(lgf1b) v(lgr1b) v(lgf2a) v(lgr2a) v(lgf2b) v(lgr2b)

* FIRST-STAGE COMMON-MODE LOOP, CURRENT INJECTION
foreach cfg 1a 1b 2a 2b
  alter vlg$cfg acmag = 0
  alter ilg$cfg acmag = 1
end
ac dec 50 1 1g
wrdata stability_loadg_current.txt i(vlg1a) i(vlg1b) i(vlg2a) i(vlg2b)
.endc
.end
