* Op-amp differential loop gain by a Tian probe, feedback of G = 1 and G = 32
.include ../build/netlist/opamp.spice

.param cx=150f
Vdd VDD 0 {vdd/2}
Vss VSS 0 {-vdd/2}

* G = 1: RF = 12.5k, CF = 3.2p
XA INPA INNA OUTPA OUTNA VDD VSS 0 opamp
VPAP OUTPA FBPA dc 0 ac 0
IPAP 0 FBPA dc 0 ac 0
VPAN OUTNA FBNA dc 0 ac 0
IPAN 0 FBNA dc 0 ac 0
RFAP FBPA INNA 12.5k
CFAP FBPA INNA 3.2p
RFAN FBNA INPA 12.5k
CFAN FBNA INPA 3.2p
CXAP INPA 0 {cx}
CXAN INNA 0 {cx}
CLAP OUTPA 0 {cl}
CLAN OUTNA 0 {cl}

* G = 32: RF = 400k, CF = 100f
XB INPB INNB OUTPB OUTNB VDD VSS 0 opamp
VPBP OUTPB FBPB dc 0 ac 0
IPBP 0 FBPB dc 0 ac 0
VPBN OUTNB FBNB dc 0 ac 0
IPBN 0 FBNB dc 0 ac 0
RFBP FBPB INNB 400k
CFBP FBPB INNB 100f
RFBN FBNB INPB 400k
CFBN FBNB INPB 100f
CXBP INPB 0 {cx}
CXBN INNB 0 {cx}
CLBP OUTPB 0 {cl}
CLBN OUTNB 0 {cl}

* Start the operating point search with the summing nodes at GND. With the CMFB
* saturated, the loop through RF and the input pair has a second equilibrium
* with both outputs above VDD, which gmin stepping can land on. VDDP starts
* near its level of about 0.22 vdd.
.nodeset v(INPA)=0 v(INNA)=0 v(INPB)=0 v(INNB)=0 v(xa.vddp)={0.22*vdd} v(xb.vddp)={0.22*vdd}

* Find the operating point by source stepping alone, which brings the supplies
* up as a start-up does. A plain Newton start or gmin stepping can swing a
* resistor body so far that the kit's voltage-coefficient term overflows, and
* ngspice prints an error even where it then finds the operating point. The
* default ten source steps did that in one mismatch sample, so the first try
* takes thirty.
.option noopiter gminsteps=0 srcsteps=30

.control
* When source stepping fails, ngspice's transient fallback can leave one of the
* two blocks in a state without loop gain. Such a try is dropped and the
* operating point is found again from the start with 15, then 50 steps.
let attempt = 0
let settled = 0
while settled = 0
  if attempt = 1
    echo "Note: a block has no loop gain at its operating point, again with 15 source steps"
    reset
    option srcsteps=15
  end
  if attempt = 2
    echo "Note: a block has no loop gain at its operating point, again with 50 source steps"
    reset
    option srcsteps=50
  end

  * differential voltage injection
  alter @IPAP[acmag]=0
  alter @IPAN[acmag]=0
  alter @IPBP[acmag]=0
  alter @IPBN[acmag]=0
  alter @VPAP[acmag]=1
  alter @VPAN[acmag]=-1
  alter @VPBP[acmag]=1
  alter @VPBN[acmag]=-1
  ac dec 40 1 1e9
  set voltage_plot = $curplot
  let vda = (v(OUTPA)-v(OUTNA))/2
  let vla = (v(FBPA)-v(FBNA))/2
  let vdb = (v(OUTPB)-v(OUTNB))/2
  let vlb = (v(FBPB)-v(FBNB))/2

  * differential current injection
  alter @VPAP[acmag]=0
  alter @VPAN[acmag]=0
  alter @VPBP[acmag]=0
  alter @VPBN[acmag]=0
  alter @IPAP[acmag]=1
  alter @IPAN[acmag]=-1
  alter @IPBP[acmag]=1
  alter @IPBN[acmag]=-1
  ac dec 40 1 1e9
  let ida = (i(VPAP)-i(VPAN))/2
  let ila = ida+1
  let idb = (i(VPBP)-i(VPBN))/2
  let ilb = idb+1

  * combine the two runs
  let tva = -{$voltage_plot}.vda/{$voltage_plot}.vla
  let tvb = -{$voltage_plot}.vdb/{$voltage_plot}.vlb
  let ta = (-tva*ida-ila)/(tva*ila-ida+2*ila)
  let tb = (-tvb*idb-ilb)/(tvb*ilb-idb+2*ilb)

  * the 41st point of the sweep is 10 Hz
  let return_a = real(ta[40])
  let return_b = real(tb[40])
  let attempt = attempt + 1
  if return_a > 10 & return_b > 10
    let settled = 1
  end
  if attempt > 2
    let settled = 1
  end
end
let tdba = db(ta)
let tpha = 180/pi*cph(ta)
let trea = real(ta)
let tdbb = db(tb)
let tphb = 180/pi*cph(tb)
let treb = real(tb)

* Refuse a loop of the wrong sign, whose magnitude would still read as gain,
* and a block left without loop gain after the last try. Neither loop then
* prints a figure, so every row of the bench fails, and the error line voids
* the run.
meas ac dc_real find trea at=10
meas ac dc_real32 find treb at=10
if dc_real > 10 & dc_real32 > 10
  meas ac dc_gain_db find tdba at=10
  meas ac ugf_hz when tdba=0 fall=1
  meas ac pha find tpha when tdba=0 fall=1
  meas ac ugf32 when tdbb=0 fall=1
  meas ac phb find tphb when tdbb=0 fall=1
  let pm_deg = 180+pha
  print pm_deg
  let pm_deg = 180+phb
  print pm_deg
else
  echo "Error: the return ratio at 10 Hz is $&dc_real at G = 1 and $&dc_real32 at G = 32, below 10: a loop feeds back positively or a block has no gain"
end
.endc
.end
