* Op-amp block operating point
.include ../build/netlist/opamp.spice

* supplies ramp from 0 V together, as at power-up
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

* The block with its free summing nodes has several DC solutions, some of them
* unphysical, and a DC search lands on one of them in some mismatch samples
* whether it steps the sources or gmin. The operating point is therefore the
* state that the block settles to after the supply ramp of the start-up bench,
* read as the mean over the last 10 us of 60 us. At the default relative
* tolerance the extracted block of 8 tail units jumped within one step at
* sf_cold_low to a state with a pair gate at -243 V and 3.3 mA from VDD, a
* jump of the solver that a tolerance of 1e-4 or a step of at most 0.1 us
* both avoid (exploration runs of this deck on that netlist).
.option method=gear reltol=1e-4

.control
tran 0.5u 60u 0 0.5u uic
let iq = -i(Vdd)*1e6
let cm = abs(v(OUTP)+v(OUTN))/2*1e3
let battery_p = (v(INP)-v(OUTN))/12.5k*1e9
let battery_n = (v(INN)-v(OUTP))/12.5k*1e9
meas tran iq_ua avg iq from=50u to=60u
meas tran cm_error_mv avg cm from=50u to=60u

* current that each input battery leaves in its summing node, carried off through RF
meas tran battery_p_na avg battery_p from=50u to=60u
meas tran battery_n_na avg battery_n from=50u to=60u

* supply current 20 us earlier, against which the settled state is judged
meas tran iq_early avg iq from=30u to=40u
let settle_pct = abs(iq_ua-iq_early)/iq_ua*100
print settle_pct
let last = length(time)-1
print v(xdut.xlccu.va)[last] v(OUTP)[last] v(OUTN)[last] v(xdut.gp)[last] v(xdut.gn)[last] v(xdut.vddp)[last] v(xdut.cp)[last] v(xdut.cn)[last] v(xdut.nb)[last] v(xdut.pb)[last] v(xdut.vcmfb)[last]
.endc
.end
