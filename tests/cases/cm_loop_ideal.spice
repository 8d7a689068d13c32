* Ideal common-mode loop for the CMFB bench, gain set by the parameter cm_gain, one pole at 159 kHz
.subckt cap_ideal a b
C1 a b 100f
.ends cap_ideal

.subckt opamp INP INN OUTP OUTN VDD VSS GND
RSP OUTP sense 100k
RSN OUTN sense 100k
XCFP sense OUTP cap_ideal
XCFN sense OUTN cap_ideal
RP sense filtered 1meg
CP filtered 0 1p
E1 drive 0 filtered 0 {cm_gain}
RO1 drive OUTP 1k
RO2 drive OUTN 1k
RI1 INP 0 1meg
RI2 INN 0 1meg
* a VDDP net for the benches' operating-point start
RVDDP vddp 0 1meg
.ends opamp
