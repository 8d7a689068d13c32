* Ideal differential op-amp for the loop bench, its polarity set by the parameter sign
* A = 1000 with a 1 kHz pole, 1k output resistance and 100k from each input to GND:
* T(0) = 1000 * 100k / (1k + RF + 100k), 58.90 dB at G = 1 and 46.00 dB at G = 32
.subckt opamp INP INN OUTP OUTN VDD VSS GND sign=1
Bd p1 0 V={sign*1000}*(v(INP)-v(INN))
Rp p1 p2 1k
Cp p2 0 159.15n
Ep op 0 p2 0 0.5
Rop op OUTP 1k
En on 0 p2 0 -0.5
Ron on OUTN 1k
RIP INP 0 100k
RIN INN 0 100k
* a VDDP net for the benches' operating-point start
RVDDP vddp 0 1meg
.ends opamp
