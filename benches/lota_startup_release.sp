* LOTA release from the zero-current state, summing nodes held at GND
.include ../build/netlist/lota.spice

Vdd VDD 0 {vdd/2}
Vss VSS 0 {-vdd/2}
XDUT INP INN XP XN VDD VSS 0 lota
VIP INP 0 0
VIN INN 0 0
VXP XP 0 0
VXN XN 0 0

* bias core, cascode gates and every LCCU held off, supplies already up
* VDD and VSS are given their .ic too, else the charge on the capacitors to
* the rails pushes the bias nets past the rails at t = 0.
.ic v(VDD)={vdd/2} v(VSS)={-vdd/2}
.ic v(xdut.nb)={-vdd/2} v(xdut.pb)={vdd/2} v(xdut.vddp)={vdd/2}
.ic v(xdut.cp)={vdd/2} v(xdut.cn)={-vdd/2} v(xdut.vcp)={vdd/2} v(xdut.vcn)={-vdd/2}
.ic v(xdut.vcpl)={vdd/2}
.ic v(xdut.cp1)={vdd/2} v(xdut.cn1)={-vdd/2} v(xdut.cp2)={vdd/2} v(xdut.cn2)={-vdd/2}

* With the default relative tolerance the release jumped to a state with one
* LCCU's input current at 2.6 mA in a mismatch sample at sf_cold_low, and
* ended at 121 % of IQ at sf, typical passives, 85 C and 1.32 V. A tolerance
* of 1e-4 follows both to the working point.
.option method=gear reltol=1e-4

.control
* released at t = 0, no operating point
tran 10n 60u 0 20n uic

* each LCCU's current from its grounded input, and Vx
let input_p_ua = i(VIP)*1e6
let input_n_ua = i(VIN)*1e6
let vdd_half = v(VDD)
let vx = v(VDD)-v(xdut.vddp)
set wr_singlescale
set wr_vecnames
wrdata lota_startup_release.txt input_p_ua input_n_ua vdd_half vx
.endc
.end
