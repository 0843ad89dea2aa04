* BIAS MIRRORS AND TEST REFERENCE
* Every mirror leg is a self-cascode unit (a 1 um / 4 um device under an 8 um / 1 um
* device on the same gate) that carries 0.25 uA, so each current is set by the unit
* count m= given to both devices of the leg. IOTA1 and IOTA2 take one unit each, the 0.25 uA that the OTA expects.
* Plain 1 um / 4 um devices in weak inversion lose 12 % to DIBL between the diode's
* 0.27 V and the 0.55 V on an output, and the self-cascode brings this to 2 %.
.subckt bias VDD VSS IBIAS VCM VREFP VREFN IOTA1 IOTA2

* reference diode, four units for the 1 uA IBIAS
XNDB NDIODE IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDT IBIAS IBIAS NDIODE VSS sg13_lv_nmos w=8u l=1u ng=2 m=4 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* PMOS diode fed by one NMOS unit
XNPB NPGATE IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPT PGATE IBIAS NPGATE VSS sg13_lv_nmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPDB PDIODE PGATE VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDT PGATE PGATE PDIODE VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* OTA bias outputs
XP1B P1MID PGATE VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1T IOTA1 PGATE P1MID VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XP2B P2MID PGATE VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2T IOTA2 PGATE P2MID VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Test reference, one unit sourced into VREFP and one sunk from VREFN, so the two
* rppd halves carry the same current and VCM takes none of it.
XPRB PRMID PGATE VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPRT VREFP PGATE PRMID VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* The rppd halves are 1 um wide, because at 0.5 um the kit's model stopped ss_cold transients on VCM.
XRP VREFP VCM VSS rppd w=1u l=230.8u
XRN VCM VREFN VSS rppd w=1u l=230.8u
XNRB NRMID IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRT VREFN IBIAS NRMID VSS sg13_lv_nmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends bias
