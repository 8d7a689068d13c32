* Op-amp start-up from a 10 ms supply ramp, feedback of G = 1
.include ../build/netlist/opamp.spice

* supplies ramp from 0 V together
Vdd VDD 0 pwl(0 0 10m {vdd/2})
Vss VSS 0 pwl(0 0 10m {-vdd/2})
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
* The step is capped at 2 us, which resolves the ramp and leaves about 100
* points in the last 200 us. A 5 ns step would need two million points.
tran 2u 10.5m 0 2u uic

* watched currents and common mode
let idd_ua = -i(Vdd)*1e6
let iss_ua = i(Vss)*1e6
let rx_drop = v(VDD)-v(xdut.vddp)
let cm = (v(OUTP)+v(OUTN))/2
let vdd_half = v(VDD)
set wr_singlescale
set wr_vecnames
wrdata startup_slow.txt idd_ua iss_ua rx_drop cm vdd_half v(xdut.nb) v(xdut.pb) v(xdut.vddp) v(xdut.cp) v(xdut.cn)
.endc
.end
