.subckt cmfb_switch A B CK CKB VDD VSS
xmn A CK B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, because it only charges 50 fF and its injection lands on CMO
xmp A CKB B VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xmn so that injection cancels to first order
.ends cmfb_switch

.subckt cmfb VDD VSS OUTP OUTN VCM VBN CMO P1 P1B P2 P2B

* SENSE CAPACITORS
xcsp OUTP CMO cap_cmim w=8.11u l=8.11u $ one unit, 100 fF
xcsn OUTN CMO cap_cmim w=8.11u l=8.11u $ matches xcsp

* BANK A, REFRESHED IN P1
* Two banks alternate, so the outputs see the same load in both phases and the error is corrected twice a cycle.
xcap TAP BAP cap_cmim w=5.72u l=5.72u $ 50 fF, half a sense capacitor
xcan TAN BAN cap_cmim w=5.72u l=5.72u $ matches xcap
xsa1 TAP VCM P1 P1B VDD VSS cmfb_switch
xsa2 BAP VBN P1 P1B VDD VSS cmfb_switch
xsa3 TAN VCM P1 P1B VDD VSS cmfb_switch
xsa4 BAN VBN P1 P1B VDD VSS cmfb_switch
xsa5 TAP OUTP P2 P2B VDD VSS cmfb_switch
xsa6 BAP CMO P2 P2B VDD VSS cmfb_switch
xsa7 TAN OUTN P2 P2B VDD VSS cmfb_switch
xsa8 BAN CMO P2 P2B VDD VSS cmfb_switch

* BANK B, REFRESHED IN P2
xcbp TBP BBP cap_cmim w=5.72u l=5.72u $ matches xcap
xcbn TBN BBN cap_cmim w=5.72u l=5.72u $ matches xcap
xsb1 TBP VCM P2 P2B VDD VSS cmfb_switch
xsb2 BBP VBN P2 P2B VDD VSS cmfb_switch
xsb3 TBN VCM P2 P2B VDD VSS cmfb_switch
xsb4 BBN VBN P2 P2B VDD VSS cmfb_switch
xsb5 TBP OUTP P1 P1B VDD VSS cmfb_switch
xsb6 BBP CMO P1 P1B VDD VSS cmfb_switch
xsb7 TBN OUTN P1 P1B VDD VSS cmfb_switch
xsb8 BBN CMO P1 P1B VDD VSS cmfb_switch

.ends cmfb
