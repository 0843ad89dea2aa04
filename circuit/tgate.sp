* SWITCHES

* The NMOS devices use L = 0.3 um, because at ss and -40 C with 0.54 V of gate drive
* a minimum-length NMOS is thirteen times more resistive (reverse short-channel effect).
.subckt tgate A B CK CKB VDD VSS
XN A CK B VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP A CKB B VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tgate

.subckt nsw A B CK VSS
XN A CK B VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends nsw
