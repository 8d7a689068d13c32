* LOTA start-up from a 1 us supply ramp, summing nodes held at GND
.include ../build/netlist/lota.spice

Vdd VDD 0 pwl(0 0 1u {vdd/2})
Vss VSS 0 pwl(0 0 1u {-vdd/2})
XDUT INP INN XP XN VDD VSS 0 lota
VIP INP 0 0
VIN INN 0 0
VXP XP 0 0
VXN XN 0 0

.control
tran 10n 40u uic

* the state 39 us after the ramp: each LCCU draws IQ through its R from the
* grounded inputs, and VDDP sits Vx below VDD
let last = length(time)-1
let input_ua = min(i(VIP)[last], i(VIN)[last])*1e6
let vx_mv = (v(VDD)[last]-v(xdut.vddp)[last])*1e3
let x_ua = max(abs(i(VXP)[last]), abs(i(VXN)[last]))*1e6
print input_ua vx_mv x_ua

* waveforms for lota_startup_check.py
let input_p_ua = i(VIP)*1e6
let input_n_ua = i(VIN)*1e6
let vdd_half = v(VDD)
let vx = v(VDD)-v(xdut.vddp)
set wr_singlescale
set wr_vecnames
wrdata lota_startup.txt input_p_ua input_n_ua vdd_half vx
.endc
.end
