* Op-amp differential slew rate, feedback of G = 1
.include ../build/netlist/opamp.spice

.param istep=16u
Vdd VDD 0 {vdd/2}
Vss VSS 0 {-vdd/2}
XDUT INP INN OUTP OUTN VDD VSS 0 opamp

* transresistance arrangement of G = 1
Rfp OUTP INN 12.5k
Rfn OUTN INP 12.5k
Cfp OUTP INN 3.2p
Cfn OUTN INP 3.2p
Clp OUTP 0 {cl}
Cln OUTN 0 {cl}

* Drive each summing node with 16 uA of opposite sign, so the differential
* output steps between about -0.4 V and +0.4 V through the 12.5k resistors.
Iinp 0 INP pulse({-istep} {istep} 0.5u 1n 1n 2u 6u)
Iinn 0 INN pulse({istep} {-istep} 0.5u 1n 1n 2u 6u)

* start the search with the summing nodes at GND and VDDP near 0.22 vdd
.nodeset v(INP)=0 v(INN)=0 v(xdut.vddp)={0.22*vdd}

* Find the operating point by source stepping alone, which brings the supplies
* up as a start-up does. A plain Newton start or gmin stepping can swing a
* resistor body so far that the kit's voltage-coefficient term overflows, and
* ngspice prints an error even where it then finds the operating point.
.option noopiter gminsteps=0

.control
* The record ends 1 us after the fall edge, so a rate below about 0.7 V/us
* leaves fall20 unmeasured and the run fails instead of giving a figure.
tran 10n 3.5u 0 10n
let vd = v(OUTP)-v(OUTN)

* levels settled before each edge
meas tran vd_low find vd at=0.49u
meas tran vd_high find vd at=2.49u
let swing = vd_high-vd_low
let level20 = vd_low+0.2*swing
let level80 = vd_low+0.8*swing

* 20 % to 80 % of the swing on each edge
meas tran rise20 when vd=$&level20 rise=1 td=0.5u
meas tran rise80 when vd=$&level80 rise=1 td=0.5u
meas tran fall80 when vd=$&level80 fall=1 td=2.5u
meas tran fall20 when vd=$&level20 fall=1 td=2.5u
let rise_v_per_us = 0.6*swing/(rise80-rise20)*1e-6
let fall_v_per_us = 0.6*swing/(fall20-fall80)*1e-6
let sr_v_per_us = min(rise_v_per_us, fall_v_per_us)
print swing rise_v_per_us fall_v_per_us
print sr_v_per_us
.endc
.end
