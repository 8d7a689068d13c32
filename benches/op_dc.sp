* Op-amp block operating point by a DC search, for the spread studies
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

* start the search with the summing nodes at GND, away from the CMFB's saturated
* equilibrium, and VDDP near its level of about 0.22 vdd
.nodeset v(INP)=0 v(INN)=0 v(xdut.vddp)={0.22*vdd}

* Find the operating point by source stepping alone, which brings the supplies
* up as a start-up does. A plain Newton start or gmin stepping can swing a
* resistor body so far that the kit's voltage-coefficient term overflows, and
* ngspice prints an error even where it then finds the operating point.
.option noopiter gminsteps=0

.control
op
let iq_ua = -i(Vdd)*1e6
let cm_error_mv = abs(v(OUTP)+v(OUTN))/2*1e3

* current that each input battery leaves in its summing node, carried off through RF
let battery_p_na = (v(INP)-v(OUTN))/12.5k*1e9
let battery_n_na = (v(INN)-v(OUTP))/12.5k*1e9
print iq_ua cm_error_mv battery_p_na battery_n_na
print v(xdut.xlccu.va) v(OUTP) v(OUTN) v(xdut.gp) v(xdut.gn) v(xdut.vddp) v(xdut.xota.a1) v(xdut.xota.a2) v(xdut.xota.tail) v(xdut.cp) v(xdut.cn) v(xdut.nb) v(xdut.pb) v(xdut.vcmfb) v(xdut.xcmfb.sense) v(xdut.xcmfb.ref) v(xdut.xota.xga) v(xdut.xota.nbo)
.endc
.end
