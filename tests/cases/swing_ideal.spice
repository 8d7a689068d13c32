* Ideal op-amp for the swing bench: gain 1000, each output clipped at +-0.45 V behind 100 Ohm
.subckt opamp INP INN OUTP OUTN VDD VSS GND
Bd d 0 V=0.45*tanh(1000*(v(INP)-v(INN))/0.45)
Ep op 0 d 0 1
Rop op OUTP 100
En on 0 d 0 -1
Ron on OUTN 100
RIP INP 0 1G
RIN INN 0 1G
* a VDDP net for the benches' operating-point start
RVDDP vddp 0 1meg
.ends opamp
