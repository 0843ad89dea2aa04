* Integrator states at VCM for the operating point
* The virtual grounds reach VCM only through open switches, so the .op is given them, and the OTA outputs, at
* VCM; otherwise it settles on the OTA's second DC state with the outputs near a rail.
.ic v(xdut.v1p)={vdd/2} v(xdut.v1n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xdut.xint1.vgp)={vdd/2} v(xdut.xint1.vgn)={vdd/2} v(xdut.xint2.wgp)={vdd/2} v(xdut.xint2.wgn)={vdd/2}
