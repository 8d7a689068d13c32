Op-amp block
============

The op-amp block is the fully differential two-stage op-amp of the amplifier with everything that it needs to run on its own: the constant-gm bias with its start-up leg, VDDP, LCCU3 with the two input batteries, the free class-AB Miller op-amp and the low-voltage CMFB. It runs from VDD = +vdd/2 and VSS = -vdd/2 with vdd from 1.08 V to 1.32 V, and its inputs sit at GND. The substrate is VSS.

Run S3, which every figure below comes from unless a section names another run, is the whole ``signoff run signoff/opamp.toml`` on the work tree of commit 2076ac6 of 23 December 2026, whose netlist, layout and benches the commit holds unchanged. It simulated the netlist that Magic extracted from build/gds/opamp.gds (capacitance only) at the nine corners of the specification, with 40 mismatch samples at the corners that the mismatch rows name. Every row of the specification and of the project was met. The run ended in SIGNOFF FAIL only because the pending list still held output_common_mode_mismatch, which the run no longer missed, and the list has dropped it since. Run C11, the sign-off inside .ci/run on a clean clone of commit 7d73e20 on 2 cores, gave the same figures and ended in SIGNOFF PASS. Run S2 is the same on commit 7a24e6c, the block before its output stage and compensation were sized from the load, and the section Attempts quotes it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - Summing nodes, at GND. Each one is the bottom of a floating battery that lifts the pair's gate to VDDP.
   * - OUTP, OUTN
     - output
     - Differential outputs, each loaded by CL = 5 pF to GND in the testbenches
   * - VDD, VSS
     - supply
     - +vdd/2 and -vdd/2. VSS is the substrate and the body of every NMOS.
   * - GND
     - reference
     - Signal ground, the CMFB reference and the bottom of LCCU3's resistor. It never taps the substrate.

Circuit
-------

The bias core is a constant-gm cell (MN1, MN2 with RB, MP1, MP2) that sets NB and PB. Its start-up leg (MS1, MS2, MS3) is a long PMOS that pulls a sense node up, a small NMOS on NB that pulls it down once the core runs, and a kick device that injects current from PB into NB while the sense node is high.

LCCU3 forces VDDP across its resistor R of 16 units (200 kOhm) to GND, so its current IR is VDDP/R. The sourcing PMOS (MPB) drives R, and every source copy (MPC, the two battery sources MPT, MCS) shares its gate CP. The sinks are low-voltage cascode mirrors: the master MNC is fed by MPC through its PMOS cascode MPK, and its own cascode MNK holds its drain at about 0.2 V above VSS, the level that every cascoded copy (the battery sinks MNT with MNTK) sees too. Each battery's sink therefore carries the current of the source path that feeds the master, and MPC runs at the VSD of MPB because MPK's gate sits one VSG below VDDP at the same current density.

VDDP is not set by the bias current. A copy of IR and a quarter copy flow through RX from VDD, so Vx = VDD - VDDP is the fraction 1.25 RX/(1.25 RX + R) of vdd/2, fixed by unit counts (Vx is 300 mV at 1.08 V and 333 mV at 1.2 V). The quarter copy flows through the PMOS diode MPD, which sets the gate VCP of the PMOS cascodes. The gate VCN of the NMOS cascodes is a diode at the cascodes' density plus the drop of an IR copy across RCS.

Each battery is an RBat string of 16 units between INP and the pair's gate, fed by MPT and the cascoded sink, and bypassed by a 20 um x 20 um MIM capacitor.

The first stage is an NMOS pair (L = 0.5 um, 4 fingers) with a four-unit tail of L = 4 um and PMOS loads of L = 1.25 um whose gates the CMFB drives. The loads run at a gm/ID near 12, because at fs and 85 C the output PMOS's VSG, which is all the VSD that they get, falls to about 0.25 V. The output stage drives each output with a PMOS from the first-stage node and an NMOS whose gate is coupled to the same node through Cbat and biased from a diode through large resistors, which makes the stage class AB. It has 8 units, each a 7 um x 0.7 um PMOS finger and a 2 um x 1.25 um NMOS finger that carries one PB unit of current. A Miller capacitor of 40 um x 40 um with a nulling resistor of two 5.73 um x 30 um units compensates each side. The nulling zero lies at about 2.6 MHz at tt, well below the crossover, so above it the loop gain stays nearly flat until the output pole rolls it off.

Below about 0.2 MHz the output NMOS only sees its bias, so an output that has to sink more than that bias lets its summing node rise and the output fold back. Each side therefore has a sink booster: a 1/100 copy of the output PMOS is compared with a threshold current of about a quarter of the copy's quiescent current, and once the PMOS falls below it, the comparison node swings up and turns on an NMOS (MSB) from the output to VSS. At quiescence the node sits at VSS and the booster carries nothing.

The CMFB senses the output common mode through 0.69 um resistor dividers that are pulled up towards VDD, so that an NMOS pair can compare it with the same divider on GND. The pair's diode loads set VCMFB. The diode MPS is the same finger and length as the first-stage loads and carries the same current, and the tool sizes a small trim tail so that the pair is balanced with the outputs at GND. A feed-forward MIM capacitor across each sense divider keeps the loop's phase at high frequency.

Sizing
------

``shivga build`` sizes the block from the gm/ID tables for the keys of OpampSpec, or of an ``[opamp]`` table given with ``--spec``, at the corners of signoff/opamp.limits.toml. It writes build/reports/opamp_sizing.md and build/reports/opamp_corners.json. A design that cannot hold its targets stops the build with a design error before anything is written.

- RB is solved for a unit current of 2.35 uA at tt, with each device of the core at its own VDS.
- The pair's width comes from its gm/ID of 23.5 at ss_cold_low, rounded to a multiple of four fingers for the common-centroid pattern.
- The CMFB diodes and trim tail are sized to balance the CMFB pair at tt. Mirror devices keep the finger width of their master, because the kit's threshold depends on finger width and a mirror of 1.9 um fingers against 7 um fingers was off by 40 % in an exploration run.
- The RX count puts Vx nearest the middle of the headroom window, and the RCS count holds the cascoded sinks' drains nearest 0.2 V.
- The output stage, the nulling resistor and the Miller capacitor are sized from the load, the feedback networks of G = 1 and G = 32 with the 150 fF C_X budget, and the phase-margin target, as the next section describes.

The sizing report lists every part that stays as drawn, with its reason.

Loop model and compensation
---------------------------

The tool predicts the differential loop from one half of the block: the summing node with its battery, the pair's gate, the first-stage node, the node between Cc and RZ, the output NMOS gate and the output. Each node carries the conductances and capacitances of its devices from the tables at their operating points, Cbat, the large resistors, the CMFB sense divider with its feed-forward capacitor, the load and 70 fF of wiring. RF and CF run from the output to the opposite summing node, which in the half circuit is minus this half's summing node. The return ratio of the pair's transconductance, solved at each frequency, gives the DC loop gain, the crossover and the phase margin of each gain code.

The search tries output unit counts from 8 up. For each count, RZ (two units of 5.73 um) runs over lengths of 6 to 38 um in steps of 4 um. The largest Miller capacitor that keeps the least crossover over the nine corners at 1.2 times 10 MHz bounds Cc from above, and below that bound Cc is chosen for the largest held phase margin. The held margin is the nominal margin less three sigma of the spread that the mismatch of the first-stage tail current and of the output-stage current gives, the two added in quadrature. The 9 and 3 degrees above the 60 degrees of the row cover the model's error at each gain (section Layout). Of the pairs whose nominal margins reach 69 degrees at G = 1 and 63 degrees at G = 32 with 52 dB of loop gain, the one of the largest held margin is kept, and the first count that has one is taken, because output units cost current at every corner. A count whose current at the corner of most current exceeds 97 % of the 220 uA budget ends the search with a design error.

The two sigmas come from run M1, ``python3 benches/current_spread.py`` on commit 7d73e20 with the netlist that its build writes, 40 fixed-seed mismatch samples of the op bench on the schematic at tt: 12.2 % for the first-stage tail current and 9.9 % for the output-stage current. The tail's spread is common to the two halves of the pair (0.16 uA of sigma between them, against 0.55 uA for each), so it moves the gm1 of the whole stage.

With the default specification (CL = 5 pF) the search stops at 8 output units, RZ of 2 x 30 um and a Miller capacitor of 40 um x 40 um. The wide zero region of this compensation keeps the crossover above 12 MHz at sf_cold_low and gives the G = 32 loop its phase lead near the feedback network's zero. No count within the current budget reaches the held target at G = 1, so the sizing reports a design error for the held margin, and the item stands on the pending list. That design error does not stop the build, because no design within the budget would pass it, and the block's mismatch rows are the judge. In an exploration run of the search, 16 output units held 61.6 and 56.8 degrees at 174 uA, against 52.8 and 74.1 degrees at 119 uA for 8 units.

The model's figures are held against the loop bench on the schematic at tt in tests/test_design.py, within 15 % for the crossovers and 6 degrees for the phase margins, and a case with two poles against its hand calculation in tests/test_loop_model.py. The same tests re-size the block for 3 pF and 8 pF and hold the loop bench on each schematic to the crossover and phase-margin rows at tt and ss_cold_low, and a 20 pF load is refused.

The headroom study covers every pair whose gates sit near the upper rail, each with its own load: the op-amp pair under the output PMOS's VSG, the LCCU amplifier under the larger of its diode's and MPB's VSG, and the CMFB pair at its sense level. It also covers the sources at a VSD of Vx, the feed of the sink master, the VCP reference and every stack from a summing node at GND to VSS (the battery sink and its cascode) and the first-stage loads, each with 50 mV beyond saturation, where saturation is taken as 2 ID/gm. It runs at 1.08 V over the five processes, 0 and 85 C and the three resistor corners. The window is 297 to 315 mV, 18 mV wide, with both sides set by the op-amp pair (at sf and fs, 0 C), so the tool reports a design error and the item stands on the pending list. An exploration run of the operating point of run S2's netlist on the schematic, with a script that is not kept, found every device of these pairs and stacks at least 91 mV beyond BSIM's own saturation voltage at the nine corners (least for the op-amp tail at fs_cold_low), against -1 mV for LCCU3's amplifier device at sf_cold_low in the landed block.

The report also gives the current that each battery leaves in its summing node, source less sink. The tool predicts -3.9 nA at tt against -3.1 nA from the op bench on the schematic (tests/test_design.py, factor 2 and sign), and -14.5 nA at ff_hot_high. With mismatch the residual spreads much wider: in run S3, 43 nA sigma at tt (from -105 to +88 nA) and 31 nA sigma at fs_hot_low, which the amplifier's summing-node common-mode loop will have to absorb.

Resistor drift
--------------

ngspice drops the temperature coefficient of res_xhigh_po. tests/test_bench_tools.py records the simulated resistance of a 1.41 um unit as 29591, 29591 and 29581 Ohm at 0, 27 and 85 C, where the model card's tc1 of -2.47e-3 gives 31624, 29591 and 25619 Ohm. The sizing tool adds that drift to its current budget and reports 138 uA at ff_hot_high with the drift, against 119 uA without it and 123.7 uA from the op bench in run S3. Vx is a ratio of resistors and does not drift.

Layout
------

``shivga build`` draws the block with the project's own primitives and its row placer and channel router, writes build/gds/opamp.gds and build/lef/opamp.lef, and labels the seven ports on met3 in the top cell. Each group of the floorplan shares one guard ring. The input pair is laid out in two rows as ABBA over BAAB with a dummy at each end of each row, and the LCCU and CMFB pairs as ABBA in one row. The MIM capacitors sit above the top row, each with its bottom plate on the node of lower impedance. The booster's sensing devices sit with the output PMOS and its sinks with the output NMOS, to keep the first-stage nodes short. The router keeps the two halves of every differential net off neighbouring trunk columns and tracks.

The block is 328.4 um x 310.9 um (102103 um2), which misses the stretch figure of 20000 um2. Run S3 gives 2811 fF of extracted capacitance in all, about 80 fF on each summing node, pair gate and output NMOS gate, 90 fF on each output, 250 fF on each first-stage node and 195 fF on each node between Cc and RZ. The loop model's uniform 70 fF of wiring reads the G = 1 phase margin 3.5 to 8.5 degrees high against run S3 and the G = 32 margin 1 to 3.5 degrees low, which the sizing's margins of 9 and 3 degrees cover.

Common-mode loops
-----------------

In the transresistance arrangement the summing nodes have no common-mode control of their own, so they follow the output common mode through RF. The input pair's tail then moves with them, which makes a second, positive common-mode loop from the outputs through RF, the pair and the output stage back to the outputs. The CMFB bench feeds RF from the far side of its probes, so the probes break both loops and read their sum, and it refuses a return ratio of the wrong sign at 10 Hz. The loop bench refuses the same for both of its loops. In the amplifier the XCMFB holds the summing nodes.

During a slow supply ramp the CMFB loop passes through low supplies where most devices are out of saturation. An exploration run held vdd at 0.65 V and 0.7 V at ff, 85 C: with a CMFB pair of 64 um x 2 um the loop oscillated at 0.7 MHz with 0.28 V peak to peak and a return ratio of -27 degrees of phase margin, while a pair of 64 um x 1 um (the present size) was stable from 0.6 to 0.75 V. In the 10 ms ramp the oscillation once sent ngspice to a state with nodes volts beyond the rails.

Operating points of the benches
-------------------------------

The kit's res_xhigh_po body has a voltage-dependent term that overflows when a Newton step swings a node far past the rails, and the block with its free summing nodes has solutions, some of them unphysical, at such voltages. Several mismatch samples of the op and loop benches printed an overflow error in their first Newton steps or in gmin stepping, which voids the run, and one converged on a point with VDDP at -1.5 V. The op, loop, CMFB, slew and swing benches therefore start with the summing nodes at GND and VDDP near 0.22 vdd, and find the operating point by source stepping alone. The loop bench takes 30 source steps, because ten overflowed a resistor body in one mismatch sample of run S3's block. Where source stepping fails, ngspice's transient fallback can leave one of the bench's two blocks in a state without loop gain, which in the corner crossing of run X3 gave no figure at three points and a false phase margin of 108 and 140 degrees at two more. The bench therefore reads the return ratio of both blocks at 10 Hz, and if either is below 10 it finds the operating point again from the start with 15 and then 50 steps. A block that still has no loop gain then fails its rows. The start-up benches use Gear integration, because the trapezoidal rule left the supply current alternating by 2.2 uA from step to step after settling at ff_cold_high, which the start-up check read as drift.

Start-up
--------

Three benches start the block. The 1 us ramp of the specification settles within 9.9 us at ss_cold_low. The 10 ms ramp and the release from the forced zero-current state (NB at VSS, PB, VDDP and CP at VDD, CN at VSS, with full supplies) are rows of the project's own configuration, each judged against the current that the tool predicts for its corner, or for its point of the corner crossing. Both end within 6.2 % of it at every corner in run S3.

The fault no_kick of signoff/opamp.toml removes the kick device MS3 in a copy (tests/faults/no_kick.patch) and must fail the release row. Run S3 shows that it does. Earlier control runs on copies of the schematic decks, which are not kept, had shown that the 10 ms ramp still started the core without the kick device, so only the release row is expected to catch it.

LCCU loop and the cascode-gate loop
-----------------------------------

The lccu bench (benches/lccu.py) breaks the LCCU loop at the amplifier's output CP, with every gate on CP behind a Tian probe. CP closes two loops, one through MPB and R onto VA and one through MPC, CN, MX and RX onto VDDP. The bench is listed in signoff/opamp.toml, but no row uses it yet, so ``signoff run`` skips it and you run it with ``signoff sim signoff/opamp.toml lccu``. Run K1 is that command on the extracted block of commit 354df54. Its phase margin is 5.2 to 12.7 degrees over the nine corners (least at ff_cold_high), with the crossover at 8.9 to 14.9 MHz and 41.6 to 53.0 dB of DC loop gain. Exploration runs at tt, whose copies are not kept, put the cause in the VDDP path, which lags by 130 to 190 degrees near the crossover, and in about 1 pF of gates on CP. The same bench on such a copy without the VDDP capacitor CX read -3 to +3 degrees.

The bias cell also has a second zero-current state. The gate VCP of the PMOS cascodes comes from the diode MPD, fed by a quarter copy of LCCU3's sink current, and that current reaches the sink master only through the cascode MPK that VCP drives. With CN off, VCP sits at VDDP, MPK is off, and VDDP stays at VDD. The schematic of the block stays there after the 1 us ramp at ss_cold_low (``signoff sim signoff/opamp.toml startup --schematic --corner ss_cold_low``), while the extracted block starts within 9.9 us.

Both are mended on the branch opamp-lccu-startup (commit 6cc5b8e), which does not land. A second start-up leg senses CN, and while CN is off a follower from VDD lifts it. LCCU3's compensation capacitor grows to 70 um and returns to VSS, because a capacitor of that size on VDD holds CP at VDD through the ramp and the sink master stays off, and the VDDP capacitor grows to 40 um. Run S4, ``signoff run signoff/opamp.toml`` on that commit, gives an LCCU phase margin of 57.3 to 65.9 degrees, catches the removed VDDP capacitor (19.0 to 28.9 degrees), and starts the block within 6.0 us at every corner, with every other nominal row met. Its new layout redraws the mismatch samples, and two rows that held by 1.25 and 2.5 sigma now miss: the phase margin over mismatch reads 55.5 degrees and the output common mode 14.1 mV, both at fs_hot_low. The layout also grows to 343.5 um x 373.3 um. The fault no_kick's patch no longer applies to that layout's floorplan.

Output swing
------------

The swing bench drives the summing nodes of the G = 1 arrangement with cascoded mirrors, whose compliance is no wider than that of the LOTA's output branches, and ramps the differential input current from -3 to +3 times the full-swing current vdd/2/RF. Its own row allows 25 mV of fold-back. Without the boosters the output folded back by 451 mV at tt and 527 mV at ss_cold_low (the swing bench on the schematic of the landed block). With them the worst fold-back in run S3 is 9.1 mV at ss_cold_low.

Mismatch
--------

.. list-table::
   :header-rows: 1

   * - Row
     - Nominal worst
     - Mismatch worst
     - Mean and sigma at that corner
     - Margin in sigma
   * - Loop gain, at least 50 dB
     - 53.53 dB (fs_hot_low)
     - 52.50 dB (fs_hot_low)
     - 53.52 dB, 0.48 dB
     - 7.4
   * - Phase margin G = 1, at least 60 deg
     - 69.04 deg (fs_hot_low)
     - 60.18 deg (fs_hot_low)
     - 69.9 deg, 8.0 deg
     - 1.25
   * - Phase margin G = 32, at least 60 deg
     - 83.1 deg (sf_cold_low)
     - 81.00 deg (ff_hot_low)
     - 86.0 deg, 2.6 deg
     - 10.0
   * - Output common mode, at most 10 mV
     - 2.44 mV (ss_cold_low)
     - 9.59 mV (fs_hot_low)
     - 3.3 mV, 2.7 mV of the magnitude
     - 2.5

The margin in sigma is the distance of the sample mean from the limit over the sample sigma. Every row is met in every sample. The G = 1 phase margin and the output common mode hold with less than three sigma, and both stand on the pending list. The G = 1 margin moves with the first-stage tail current, whose spread is 12.2 % in run M1, because the crossover rises with gm1 into the region where the output pole sets the phase. The tool's spread model, which shifts the tail and output-stage currents by their sigmas of run M1, predicts 7.8 degrees of sigma for the G = 1 margin at fs_hot_low, against 8.0 degrees in run S3.

Attempts
--------

The runs named here by E are exploration runs of ``signoff run signoff/opamp.toml`` on intermediate work trees that are not kept, and the schematic runs are exploration too. Only runs S2 and S3 are evidence.

Loop gain. The landed block gave 46.6 dB at fs_hot_low because the first-stage loads (8 um x 0.75 um) were 56 mV from triode at fs, 85 C, where the output PMOS leaves them 0.25 V. Attempt 1, loads of 56 um x 2 um, gave 55.2 dB there on the schematic but left the CMFB loop with 17 degrees of phase margin. Attempt 2, loads of 40 um x 1.5 um, gave 53.4 dB with 44 to 55 degrees of CMFB margin. Attempt 3, loads of 32 um x 1.25 um with the output PMOS at L = 0.7 um, is the present design: 54.13 dB in run S2 and 53.09 dB over the mismatch samples.

Phase margin. Run E1 (Miller capacitor of 18.9 um) missed at sf_cold_low with 56.8 degrees at G = 32, with the layout's wiring. Run E2, with narrower battery resistor units and the booster's sensing devices moved next to the output stage, reached 59.7 degrees nominally and 55.7 degrees over the samples. Run E3 raised the Miller capacitor to 23.6 um: 65.5 degrees nominally. Run S2, with 25.6 um, gives 66.6 degrees nominally and 60.37 degrees over the samples. A shorter nulling resistor (15.4 um instead of 18.2 um) lowered the sample minimum to 59.4 degrees at fs_hot_low and the crossover to 10.7 MHz at ss_cold_low.

Output stage and compensation. Run S2's block had a fixed output stage of 20 units and a fixed RZ of 2 x 18.2 um, with a Miller capacitor of 25.6 um sized for the crossover alone, and drew 214.4 uA at ff_hot_high. Its G = 1 margin held 1.9 sigma over the samples and its G = 32 margin 2.4 sigma. Sizing the output stage and the compensation from the loop model gave 8 units, 40 um and 2 x 30 um (run S3): the G = 32 margin now holds 10 sigma, the current fell to 123.7 uA, the output common mode met its row in every sample, and the G = 1 margin holds 1.25 sigma. Run E4, with 10 units and RZ of 2 x 26 um from an earlier state of the loop model, gave 63.5 degrees at least over the samples at 138.8 uA. A bias core of four times the gate area, simulated on the schematic in an exploration run, left the tail current's spread at 11.7 %, so that spread does not come from the core's own devices, and its source is not found yet.

Output common mode. The landed block gave 9.9 mV sigma at tt and 27.95 mV in one sample. The spread is the CMFB's input-referred offset times 1.5, and that offset is 2 delta/(gm/ID) of the CMFB pair for a relative error delta of the current balance of the first stage. Exploration Monte Carlo runs on the schematic at tt, with the kit's mismatch switched on one group of devices at a time, gave the shares: CMFB diodes 6.6 mV, CMFB tail 4.2 mV, first-stage loads 4.0 mV, CMFB resistors 2.4 mV and CMFB pair 2.0 mV of sigma. Attempt 1 made the tails long (L = 4 um), the CMFB pair 64 um x 2 um and the divider units 0.69 um wide, and ran the CMFB diode at a quarter of the loads' current: 3.1 mV sigma, but the quarter current put the VCMFB pole below the CMFB loop's crossover. Attempt 2 ran the diode at the loads' full current (3.1 mV sigma with loads of 40 um x 1.5 um) and had 44 to 55 degrees of CMFB margin. Attempt 3, with loads of 32 um x 1.25 um and a CMFB pair of 64 um x 1 um, had 3.8 mV sigma at tt and fs_hot_low in run S2, 76 degrees of CMFB margin, and 10.13 mV in one sample. The CMFB diode alone gives 2.8 mV of that sigma. Meeting three sigma would take a diode and loads of about 250 um2 each, whose gate capacitance on VCMFB lowers the CMFB loop's second pole below its crossover, as attempt 1 showed. With the output stage of run S3 the row is met in every sample (9.59 mV at most), at 2.5 sigma.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst in run S3
     - Corner
   * - Differential loop gain at 10 Hz, G = 1
     - at least 50 dB
     - 53.53 dB
     - fs_hot_low
   * - Loop crossover, G = 1
     - at least 10 MHz
     - 12.22 MHz
     - sf_cold_low
   * - Phase margin, G = 1 and G = 32
     - at least 60 degrees
     - 69.04 degrees (G = 1)
     - fs_hot_low
   * - CMFB phase margin
     - at least 45 degrees
     - 91.8 degrees
     - sf_cold_low
   * - CMFB loop gain at 10 Hz
     - at least 30 dB
     - 49.5 dB
     - fs_hot_low
   * - Output common mode
     - at most 10 mV
     - 2.44 mV
     - ss_cold_low
   * - Supply current
     - at most 220 uA
     - 123.7 uA
     - ff_hot_high
   * - Start-up from a 1 us ramp
     - at most 20 us
     - 9.9 us
     - ss_cold_low
   * - Loop gain over 40 samples
     - at least 50 dB
     - 52.50 dB
     - fs_hot_low
   * - Phase margin over 40 samples
     - at least 60 degrees
     - 60.18 degrees (G = 1)
     - fs_hot_low
   * - Output common mode over 40 samples
     - at most 10 mV
     - 9.59 mV
     - fs_hot_low
   * - Slew rate (stretch)
     - at least 5 V/us
     - 1.59 V/us (missed)
     - ss_cold_low
   * - Area (stretch)
     - at most 20000 um2
     - 102103 um2 (missed)
     - layout
   * - Current after a 10 ms ramp, from the sized value (own row)
     - at most 10 %
     - 6.2 %
     - fs_hot_low
   * - Current after release from zero current, from the sized value (own row)
     - at most 10 %
     - 6.2 %
     - fs_hot_low
   * - Fold-back of the output swing (own row)
     - at most 25 mV
     - 9.1 mV
     - ss_cold_low

The corner crossing of run X4 (Corner crossing, section Results) finds the G = 1 phase margin 0.09 degrees short at fs with high passives, 0 C and 1.32 V, a point that the sizing's nine corners do not cover, so the phase-margin row is not yet met over the whole range. The supply current has 44 % of margin at ff_hot_high. The 3.2 pF Miller capacitor that the sizing chose is charged by the first-stage tail alone, so the slew rate misses the stretch figure further than run S2's 3.99 V/us did.
