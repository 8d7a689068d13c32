* Op-amp block operating point
.include ../build/netlist/opamp.spice

Vdd VDD 0 {vdd/2}
Vss VSS 0 {-vdd/2}
XDUT INP INN OUTP OUTN VDD VSS 0 opamp

* transresistance arrangement of G = 1, inputs fed by no current
Rfp OUTP INN 12.5k
Rfn OUTN INP 12.5k
Cfp OUTP INN 3.2p
Cfn OUTN INP 3.2p
Clp OUTP 0 {cl}
Cln OUTN 0 {cl}

* start the search with the summing nodes at GND, away from the CMFB's saturated equilibrium
.nodeset v(INP)=0 v(INN)=0

.control
op
let iq_ua = -i(Vdd)*1e6
let cm_error_mv = abs(v(OUTP)+v(OUTN))/2*1e3
print iq_ua cm_error_mv
print v(xdut.xlccu.va) v(OUTP) v(OUTN) v(xdut.gp) v(xdut.gn) v(xdut.vddp) v(xdut.xota.a1) v(xdut.xota.a2) v(xdut.xota.tail) v(xdut.cp) v(xdut.cn) v(xdut.nb) v(xdut.pb) v(xdut.vcmfb) v(xdut.xcmfb.sense) v(xdut.xcmfb.ref) v(xdut.xota.xga) v(xdut.xota.nbo)
.endc
.end
