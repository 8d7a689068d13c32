* Op-amp gain-bandwidth below the nulling zero, from the open-loop gain at 500 kHz
.include ../build/netlist/opamp.spice

Vdd VDD 0 {vdd/2}
Vss VSS 0 {-vdd/2}
XA INP INN OUTP OUTN VDD VSS 0 opamp

* 1 MOhm from each output to the opposite input holds the operating point at
* DC; at AC the inputs follow the sources through 1 F, so the loop is open
RDP OUTP INN 1meg
RDN OUTN INP 1meg
CIP INP SP 1
CIN INN SN 1
VSP SP 0 dc 0 ac 0.5
VSN SN 0 dc 0 ac -0.5
CLP OUTP 0 {cl}
CLN OUTN 0 {cl}

.nodeset v(INP)=0 v(INN)=0 v(xa.vddp)={0.22*vdd}
.option noopiter gminsteps=0 srcsteps=30

.control
op
let out_cm_mv = (v(OUTP)+v(OUTN))/2*1e3
print out_cm_mv
* between the dominant pole near 30 kHz and the nulling zero near 10 MHz the
* gain falls as gm1 / (2 pi Cc f)
ac dec 40 1e3 1e9
let gain = mag((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
meas ac gain_500k find gain at=5e5
let gbw_hz = gain_500k*5e5
print gbw_hz
meas ac gain_5k find gain at=5e3
let dc_gain_db = db(gain_5k)
print dc_gain_db
.endc
.end
