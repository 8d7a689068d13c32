* Op-amp start-up from a 1 us supply ramp, feedback of G = 1, benches/startup.sp of commit 6cbdd24
.include ../../build/netlist/opamp.spice

* supplies ramp from 0 V together
Vdd VDD 0 pwl(0 0 1u {vdd/2})
Vss VSS 0 pwl(0 0 1u {-vdd/2})
XDUT INP INN OUTP OUTN VDD VSS 0 opamp

* transresistance arrangement of G = 1, inputs fed by no current
Rfp OUTP INN 12.5k
Rfn OUTN INP 12.5k
Cfp OUTP INN 3.2p
Cfn OUTN INP 3.2p
Clp OUTP 0 {cl}
Cln OUTN 0 {cl}

* Gear integration, because the trapezoidal rule leaves the capacitor currents
* in the supply current alternating from step to step once the block has settled.
.option method=gear

.control
* every node starts at 0 V, no operating point
tran 5n 60u 0 5n uic

* watched currents and common mode
* The bias currents are seen through the supply currents and through the
* drop across the bias core's own VDDP resistor, which carries the NB mirror
* current. Only ports and nets of the opamp level are used, so the bench also
* runs on an extracted netlist.
let idd_ua = -i(Vdd)*1e6
let iss_ua = i(Vss)*1e6
let rx_drop = v(VDD)-v(xdut.vddp)
let cm = (v(OUTP)+v(OUTN))/2
set wr_singlescale
set wr_vecnames
wrdata startup.txt idd_ua iss_ua rx_drop cm v(xdut.nb) v(xdut.pb) v(xdut.cp) v(xdut.cn)
.endc
.end
