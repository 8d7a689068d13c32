* LOTA alone, summing nodes held at GND
.include ../build/netlist/lota.spice

Vdd VDD 0 {vdd/2}
Vss VSS 0 {-vdd/2}
XDUT INP INN XP XN VDD VSS 0 lota

* inputs driven differentially; the summing nodes held by sources that read their current
VIP INP 0 dc 0 ac 0.5 sin(0 0.05 100k)
VIN INN 0 dc 0 ac -0.5 sin(0 -0.05 100k)
VXP XP 0 dc 0 ac 0
VXN XN 0 dc 0 ac 0

.nodeset v(xdut.vddp)={0.22*vdd}
.option noopiter gminsteps=0 srcsteps=30

.control
op
* current into each summing node and drawn from each input, at rest
let xp_ua = i(VXP)*1e6
let xn_ua = i(VXN)*1e6
let inp_ua = -i(VIP)*1e6
let inn_ua = -i(VIN)*1e6
let iq_ua = -i(Vdd)*1e6
print xp_ua xn_ua inp_ua inn_ua iq_ua

* Gm1: the output current into XP is N (VINP - VINN) / R
ac dec 40 1e3 1e9
let gm = (i(VXP)-i(VXN))/2
let gm_mag = mag(gm)
meas ac gm1 find gm_mag at=1e4
let corner_level = gm1/sqrt(2)
meas ac pole_hz when gm_mag=corner_level fall=1
meas ac gm_peak max gm_mag
let gm_phase = 180/pi*cph(gm)
meas ac gm_phase_10k find gm_phase at=1e4
let gm1_us = gm1*1e6
let peaking_db = 20*log10(gm_peak/gm1)
print gm1_us peaking_db

* Rout: a volt at each summing node in turn, inputs at rest
alter @VIP[acmag]=0
alter @VIN[acmag]=0
alter @VXP[acmag]=1
ac lin 1 1e3 1e3
let rout_p_mohm = 1/real(-i(VXP))*1e-6
print rout_p_mohm
alter @VXP[acmag]=0
alter @VXN[acmag]=1
ac lin 1 1e3 1e3
let rout_n_mohm = 1/real(-i(VXN))*1e-6
print rout_n_mohm

* THD of the output current at 200 mVpp differential, 100 kHz, the last 4 of 6 periods
tran 10n 60u 0 10n
let iout = (i(VXP)-i(VXN))/2
set wr_vecnames
set wr_singlescale
wrdata thd.txt iout
.endc
.end
