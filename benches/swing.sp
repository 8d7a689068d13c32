* Op-amp output swing by a slow current ramp, feedback of G = 1, summing nodes driven by cascoded mirrors
.include ../build/netlist/opamp.spice

* Full-swing current into each summing node, vdd/2 across RF, and the standing
* current of every mirror. The sweep runs to 3 ifs, where one mirror of each
* node still carries ifs/2.
.param ifs={vdd/2/12.5k} istand={2*ifs}

* supplies ramp from 0 V together, as in the op bench
Vdd VDD 0 pwl(0 0 1u {vdd/2})
Vss VSS 0 pwl(0 0 1u {-vdd/2})
XDUT INP INN OUTP OUTN VDD VSS 0 opamp

* transresistance arrangement of G = 1
Rfp OUTP INN 12.5k
Rfn OUTN INP 12.5k
Cfp OUTP INN 3.2p
Cfn OUTN INP 3.2p
Clp OUTP 0 {cl}
Cln OUTN 0 {cl}

* One summing node's drive: a cascoded PMOS source from VDD and a cascoded
* NMOS sink to VSS, each a low-voltage cascode mirror of its own master. SWEEP
* is the drive in units of ifs, steered as istand +- sign*SWEEP*ifs/2.
* The ideal feeds stop at the far rail. An unlimited feed can pull a master
* gate far past the rail, where the model's mobility vanishes and the
* operating point search settles on a master that carries nothing.
.subckt swing_drive OUT SWEEP VDD VSS sign=1
Bpm pg VSS I=({istand}+{sign*ifs/2}*v(SWEEP))*min(1, max(0, v(pg)-v(VSS))/0.05)
Bpb pc VSS I=({istand}+{sign*ifs/2}*v(SWEEP))*min(1, max(0, v(pc)-v(VSS))/0.05)
XPM pm pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10
XPMC pg pc pm VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10
XPB pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
XPO po pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10
XPOC OUT pc po VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10
Bnm VDD ng I=({istand}-{sign*ifs/2}*v(SWEEP))*min(1, max(0, v(VDD)-v(ng))/0.05)
Bnb VDD nc I=({istand}-{sign*ifs/2}*v(SWEEP))*min(1, max(0, v(VDD)-v(nc))/0.05)
XNM nm ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4
XNMC ng nc nm VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4
XNB nc nc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1
XNO no ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4
XNOC OUT nc no VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4
.ends swing_drive

* Opposite drives into the two summing nodes, each through a current sense.
* The drive starts at zero for the operating point, goes to -3 ifs and then
* ramps to +3 ifs at 1 ifs per ms, which the recorded sweep covers. Where
* the output folds back, a faster ramp overshoots the fold point. At
* ss_cold_low it lay at 0.89 ifs for 10 ifs per ms, 0.76 ifs for 1 ifs per ms
* and 0.75 ifs for 0.6 ifs per ms.
Vdrive drive 0 pwl(0 0 10u 0 1m -3 1.02m -3 7.02m 3)
XDP DP drive VDD VSS swing_drive sign=1
XDN DN drive VDD VSS swing_drive sign=-1
VSP DP INP 0
VSN DN INN 0

* The block starts from the supply ramp, as in the op bench, because source
* stepping landed on an unphysical solution at ff_cold_high with the output
* 1.2 V on the wrong side of its drive. The drive stays at zero until 10 us.
.option method=gear

.control
* The sweep is a slow ramp in .tran, not a .dc. With ngbehavior=hsa, under
* which the project and signoff run ngspice, every .dc point is solved as a
* new operating point from scratch. The sweep is then no continuation, and
* at scattered points it lands on the block's far solutions, with nets
* thousands of volts past the rails.
tran 10u 7.02m 1.02m 10u uic

* differential output and the currents delivered into the summing nodes
let vd = v(OUTP)-v(OUTN)
let iinp = i(VSP)
let iinn = i(VSN)
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(drive) vd iinp iinn v(OUTP) v(OUTN) v(INP) v(INN)
.endc
.end
