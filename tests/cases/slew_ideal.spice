* Ideal op-amp for the slew bench: an integrator whose charging current is limited to ipos and ineg
.subckt opamp INP INN OUTP OUTN VDD VSS GND
Bcharge 0 node I = max(min(1e-3*(v(INP)-v(INN)), {ipos}), -{ineg})
Cnode node 0 1p
Rnode node 0 1G
Ep OUTP 0 node 0 0.5
En OUTN 0 node 0 -0.5
RIP INP 0 1G
RIN INN 0 1G
* a VDDP net for the benches' operating-point start
RVDDP vddp 0 1meg
.ends opamp
