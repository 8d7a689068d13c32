* LOTA start-up from a 10 ms supply ramp, summing nodes held at GND
.include ../build/netlist/lota.spice

* supplies ramp from 0 V together
Vdd VDD 0 pwl(0 0 10m {vdd/2})
Vss VSS 0 pwl(0 0 10m {-vdd/2})
XDUT INP INN XP XN VDD VSS 0 lota
VIP INP 0 0
VIN INN 0 0
VXP XP 0 0
VXN XN 0 0

* The relative tolerance is that of the release bench, which jumped off its
* path with the default.
.option method=gear reltol=1e-4

.control
* every node starts at 0 V, no operating point
* The step is capped at 2 us, which resolves the ramp and leaves about 250
* points in the last 500 us.
tran 2u 10.5m 0 2u uic

* each LCCU's current from its grounded input, and Vx
let input_p_ua = i(VIP)*1e6
let input_n_ua = i(VIN)*1e6
let vdd_half = v(VDD)
let vx = v(VDD)-v(xdut.vddp)
set wr_singlescale
set wr_vecnames
wrdata lota_startup_slow.txt input_p_ua input_n_ua vdd_half vx
.endc
.end
