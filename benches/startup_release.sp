* Op-amp release from the zero-current state, feedback of G = 1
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

* bias core and LCCU mirrors held off, supplies already up
* With uic every capacitor starts from the .ic voltages of its nets, and from
* 0 V on the others. VDD and VSS are given theirs too, else the charge on the
* capacitors to the rails pushes the bias nets past the rails at t = 0.
.ic v(VDD)={vdd/2} v(VSS)={-vdd/2}
.ic v(xdut.nb)={-vdd/2} v(xdut.pb)={vdd/2} v(xdut.vddp)={vdd/2}
.ic v(xdut.cp)={vdd/2} v(xdut.cn)={-vdd/2}
.ic v(xdut.vcp)={vdd/2} v(xdut.vcn)={-vdd/2}

* Gear integration, because the trapezoidal rule leaves the capacitor currents
* in the supply current alternating from step to step once the block has settled.
.option method=gear

.control
* released at t = 0, no operating point
tran 10n 60u 0 20n uic

* watched currents and common mode
let idd_ua = -i(Vdd)*1e6
let iss_ua = i(Vss)*1e6
let rx_drop = v(VDD)-v(xdut.vddp)
let cm = (v(OUTP)+v(OUTN))/2
let vdd_half = v(VDD)
set wr_singlescale
set wr_vecnames
wrdata startup_release.txt idd_ua iss_ua rx_drop cm vdd_half v(xdut.nb) v(xdut.pb) v(xdut.vddp) v(xdut.cp) v(xdut.cn)
.endc
.end
