Op-amp block
============

The op-amp block is the fully differential two-stage op-amp of the amplifier with everything that it needs to run on its own: the constant-gm bias with its start-up leg, VDDP, LCCU3 with the two input batteries, the free class-AB Miller op-amp and the low-voltage CMFB. It runs from VDD = +vdd/2 and VSS = -vdd/2 with vdd from 1.08 V to 1.32 V, and its inputs sit at GND. The substrate is VSS.

Run A6, which every figure below comes from unless a section names another run, is the whole ``signoff run signoff/opamp.toml`` on the work tree of commit 669317d of 24 December 2026, whose netlist, layout and benches the commit holds unchanged. It simulated the netlist that Magic extracted from build/gds/opamp.gds (capacitance only) at the nine corners of the specification, with 40 mismatch samples at the corners that the mismatch rows name, met every row of the specification and of the project, caught both planted faults and ended in SIGNOFF PASS. Runs A1 to A5 are the same command on the intermediate commits that the section Attempts names. Run A7 is the sign-off that ``.ci/run`` made on a clean clone of commit 169d3e3 (the compensation sized for the forward path, which left the netlist and layout of run A6 byte for byte, and the op bench at a relative tolerance of 1e-4): it ended in SIGNOFF PASS with every figure of the section Results unchanged. Run S3 is the same on commit 2076ac6, the block before the bias cell and LCCU3 were mended, and the sections Attempts and Mismatch quote it.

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

The bias core is a constant-gm cell (MN1, MN2 with RB, MP1, MP2) that sets NB and PB. Its devices are long (L = 4 um), because their mismatch moves every bias current of the block together (section Mismatch). MN1 is drawn as one unit of the first-stage tail (8 um x 4 um), MN2 is four of them, and MP1 and MP2 are 20 um x 4 um, which keeps NB and PB near the levels of the former 4 um x 1 um core at tt. Its start-up leg (MS1, MS2, MS3) is a long PMOS that pulls a sense node up, a small NMOS on NB that pulls it down once the core runs, and a kick device that injects current from PB into NB while the sense node is high.

LCCU3 forces VDDP across its resistor R of 16 units (200 kOhm) to GND, so its current IR is VDDP/R. The sourcing PMOS (MPB) drives R, and every source copy (MPC, the two battery sources MPT, MCS) shares its gate CP. The sinks are low-voltage cascode mirrors: the master MNC is fed by MPC through its PMOS cascode MPK, and its own cascode MNK holds its drain at about 0.2 V above VSS, the level that every cascoded copy (the battery sinks MNT with MNTK) sees too. Each battery's sink therefore carries the current of the source path that feeds the master, and MPC runs at the VSD of MPB because MPK's gate sits one VSG below VDDP at the same current density. A 68.5 um x 68.5 um MIM capacitor from CP to VSS compensates the loop (section LCCU loop).

VDDP is not set by the bias current. A copy of IR through MX and a half copy through MPD flow through RX from VDD, so Vx = VDD - VDDP is the fraction 1.5 RX/(1.5 RX + R) of vdd/2, fixed by unit counts (RX is 14 units, and Vx is 306 mV at 1.08 V and 341 mV at 1.2 V). A 40 um x 40 um MIM capacitor holds VDDP to VDD. The gate VCN of the NMOS cascodes is a diode (MCQ) at the cascodes' density plus the drop of an IR copy (MCS) across RCS. The gate VCP of the PMOS cascodes is the PMOS diode MPD below VDDP, fed by MXD, a half copy of MCQ. CP drives MCQ's feed directly, so VCP exists as soon as the LCCU amplifier drives CP, whatever state CN is in. The former feed of MPD was a copy of the sink master CN, which the master reaches only through the cascode MPK that VCP drives, and that loop had a second zero-current state (section Start-up). A feed from NB, the other way to break the loop, was not taken, because the core's current through RX would put a drop on VDDP that tracks neither the supply nor R, and a hand estimate puts its move over the corners near 12 mV, against a headroom window of 14 mV.

Each battery is an RBat string of 16 units between INP and the pair's gate, fed by MPT and the cascoded sink, and bypassed by a 20 um x 20 um MIM capacitor.

The first stage is an NMOS pair (L = 0.5 um, 4 fingers) with a four-unit tail of L = 4 um and PMOS loads of 64 um x 2.5 um whose gates the CMFB drives. The loads run at a gm/ID near 12, because at fs and 85 C the output PMOS's VSG, which is all the VSD that they get, falls to about 0.25 V, and their length sets the matching that the output common mode needs (section Mismatch). The output stage drives each output with a PMOS from the first-stage node and an NMOS whose gate is coupled to the same node through Cbat and biased from a diode through large resistors, which makes the stage class AB. It has 8 units, each a 7 um x 0.7 um PMOS finger and a 2 um x 1.25 um NMOS finger. The diode MBO has four such fingers, fed by four output bias units, each drawn as MP2, so that each copies PB exactly and their mismatch averages. A Miller capacitor of 40 um x 40 um with a nulling resistor of two 5.73 um x 30 um units compensates each side. The nulling zero lies at about 2.6 MHz at tt, well below the crossover, so above it the loop gain stays nearly flat until the output pole rolls it off.

Below about 0.2 MHz the output NMOS only sees its bias, so an output that has to sink more than that bias lets its summing node rise and the output fold back. Each side therefore has a sink booster: a 1/100 copy of the output PMOS is compared with a threshold current of a little less than half the copy's quiescent current, drawn as two fingers of MP2, and once the PMOS falls below it, the comparison node swings up and turns on an NMOS (MSB) from the output to VSS. At quiescence the node sits at VSS and the booster carries nothing.

The CMFB senses the output common mode through 0.69 um resistor dividers that are pulled up towards VDD, so that an NMOS pair (64 um x 2 um) can compare it with the same divider on GND. The pair's diode loads set VCMFB. The diode MPS is the same finger and length as the first-stage loads and carries the same current, and the tool sizes a small trim tail so that the pair is balanced with the outputs at GND. A feed-forward MIM capacitor across each sense divider keeps the loop's phase at high frequency.

Sizing
------

``shivga build`` sizes the block from the gm/ID tables for the keys of OpampSpec, or of an ``[opamp]`` table given with ``--spec``, at the corners of signoff/opamp.limits.toml. It writes build/reports/opamp_sizing.md and build/reports/opamp_corners.json. A design that cannot hold its targets stops the build with a design error before anything is written.

- RB is solved for a unit current of 2.35 uA at tt, with each device of the core at its own VDS.
- The pair's width comes from its gm/ID of 23.5 at ss_cold_low, rounded to a multiple of four fingers for the common-centroid pattern.
- The CMFB diodes and trim tail are sized to balance the CMFB pair at tt. Mirror devices keep the finger width of their master, because the kit's threshold depends on finger width and a mirror of 1.9 um fingers against 7 um fingers was off by 40 % in an exploration run.
- The RX count puts Vx nearest the middle of the headroom window. Vx moves the window too, so the count is chosen again on the window that it gives until it no longer changes. The RCS count holds the cascoded sinks' drains nearest 0.2 V.
- The first-stage tail units, the output stage, the nulling resistor and the Miller capacitor are sized from the load, the feedback networks of G = 1 and G = 32 with the 150 fF C_X budget, the phase-margin target and the amplifier's forward path, as the next section describes. The pair grows with the tail at its gm/ID, and the loads, the pull-downs, the CMFB tail and the CMFB pair keep their fingers or units per tail unit, so every current density of the first stage and its CMFB stays as drawn.
- LCCU3's compensation capacitor and the VDDP capacitor are sized from the tool's LCCU loop model (section LCCU loop).
- The supply current and every mirror copy's current come from the tables, each copy at its own length against its master's gate voltage, so a core of another length is predicted as well as the drawn one. At the nine corners of run A6 the op bench reads within 1.7 % of the prediction (86.8 uA predicted against 87.2 uA at tt, and 127.5 uA against 129.6 uA at ff_hot_high).

The sizing report lists every part that stays as drawn, with its reason.

Loop model and compensation
---------------------------

The tool predicts the differential loop from one half of the block: the summing node with its battery, the pair's gate, the first-stage node, the node between Cc and RZ, the output NMOS gate and the output. Each node carries the conductances and capacitances of its devices from the tables at their operating points, Cbat, the large resistors, the CMFB sense divider with its feed-forward capacitor, the load and 70 fF of wiring. RF and CF run from the output to the opposite summing node, which in the half circuit is minus this half's summing node. The return ratio of the pair's transconductance, solved at each frequency, gives the DC loop gain, the crossover and the phase margin of each gain code.

The search tries output unit counts from 8 up. For each count, RZ (two units of 5.73 um) runs over lengths of 6 to 38 um in steps of 4 um. The largest Miller capacitor that keeps the least crossover over the nine corners at 1.2 times 10 MHz bounds Cc from above, and below that bound Cc is chosen for the largest held phase margin. The held margin is the nominal margin less three sigma of the spread that the mismatch of the first-stage tail current and of the output-stage current gives, the two added in quadrature. The 9 and 3 degrees above the 60 degrees of the row cover the model's error at each gain (section Layout). Of the pairs whose nominal margins reach 69 degrees at G = 1 and 63 degrees at G = 32 with 52 dB of loop gain, the one of the largest held margin is kept, and the first count that has one is taken, because output units cost current at every corner. A count whose current at the corner of most current exceeds 97 % of the 220 uA budget ends the search with a design error.

The compensation must also carry the amplifier's closed loop (section Forward path). For each RZ the Cc of the largest held margin must leave the forward path fast enough; where it does not, a bisection finds the largest Cc that does, and the held margin is taken again below it. At that Cc the forward path's peaking and the TRA loop's margin must hold too. The first-stage tail units set gm1, and the loads, the pull-downs and the CMFB's tail and pair grow with them. The search runs the output counts above for tail counts 4, 8, 12 and on, a step of 4 apart, up to OpampSpec's max_tail_units, until one holds, then bisects between the last count that failed and the first that held; past the first output count whose margins hold, four more output units may be tried for the forward path. A tail count whose current exceeds the budget stops the build with a design error. max_tail_units is 4, the block that starts, because with 7 and 8 tail units the extracted block's output common mode oscillated and left its path during the 10 ms supply ramp (section Attempts). Where the bound on the tail count, not the budget, leaves the forward path short, the block is sized with max_tail_units for its own rows as the search did before the forward path was a target, its forward path is reported as a design error, and the miss stands on the pending list, as the held margin does. The sizing report lists every count tried with its reason.

The two sigmas come from run T3, ``python3 benches/tail_spread.py`` on commit 47d1172 (section Mismatch): 5.0 % for the first-stage tail current and 4.4 % for the output-stage current. The tail's spread is common to the two halves of the pair, so it moves the gm1 of the whole stage.

With the default specification (CL = 5 pF) the forward path's targets are out of reach within 4 tail units, so the block is sized for its own rows as in run A6: 4 tail units, 8 output units, RZ of 2 x 30 um and a Miller capacitor of 40 um x 40 um, the netlist and layout of run A6. The forward path is predicted at 1.73 MHz at least as simulated (G = 32, ss_cold_low, wired), short of the 2.625 MHz that 2.5 MHz and the model's 5 % ask for, and at 1.53 MHz with the drift (G = 8, ss_cold_low), short of 2.2 MHz. The held margin is 63.7 degrees at G = 1 (ff_hot_high) against the target of 69 degrees. Both are design errors that the build reports and that stand on the pending list; neither stops the build, because the block's rows and the forward path's benches are the judge (sections Results and Forward path).

The model's figures are held against the loop bench on the schematic at tt in tests/test_design.py, within 15 % for the crossovers and 6 degrees for the phase margins, and a case with two poles against its hand calculation in tests/test_loop_model.py. The same tests re-size the block for 3 pF and 8 pF and hold the loop bench on each schematic to the crossover and phase-margin rows at tt and ss_cold_low, and a 20 pF load is refused.

The headroom study covers every pair whose gates sit near the upper rail, each with its own load: the op-amp pair under the output PMOS's VSG, the LCCU amplifier under the larger of its diode's and MPB's VSG, and the CMFB pair at its sense level. It also covers the sources at a VSD of Vx, the feed of the sink master, the VCP reference and every stack from a summing node at GND to VSS (the battery sink and its cascode) and the first-stage loads, each with 50 mV beyond saturation, where saturation is taken as 2 ID/gm. It runs at 1.08 V over the five processes, 0 and 85 C and the three resistor corners. The window is 300 to 314 mV, 14 mV wide, set below by the op-amp pair at sf and 0 C and above by the op-amp pair at fs and 85 C, so the tool reports a design error and the item stands on the pending list. The long bias core narrowed it from 18 mV, because the first-stage tail now follows the core's own spread over the corners. The CMFB pair holds 52 mV beyond saturation at sf and 0 C. A wider CMFB pair (12 fingers at L = 1 um) left it 36 mV, because its source rises with its lower VGS, and the pair at L = 2 um restored it.

The report also gives the current that each battery leaves in its summing node, source less sink. The tool predicts -3.3 nA at tt against -3.0 nA from the op bench in run A6 (tests/test_design.py holds the schematic to it within a factor of 2 and in sign), and -13.9 nA at ff_hot_high against -12.3 nA. With mismatch the residual spreads much wider (43 nA sigma at tt in run S3), which the amplifier's summing-node common-mode loop will have to absorb.

Forward path
------------

The amplifier's bandwidth row asks for 2 MHz at every code and corner, and the forward path (the LOTA's output current into the TRA, closed through RF and CF) is where that bandwidth is set. The tool predicts it from the op-amp block's half circuit closed through each code's RF and CF, with the C_X of the LOTA's sizing (298.5 fF on each summing node, Gm2, switches, CF bottom plates and wiring included) and the wiring budget on every node of the loop, times the LOTA's own response from its LCCU model: ZF T / (1 + T) times the LOTA's current over N Vs / R, with T the return ratio. Each prediction is made twice at each corner of the specification: as the benches simulate it, with CF ideal and the resistors without their temperature drift, and with the drift that ngspice drops (every resistor of the block and of RF scaled by the model card's tc1 and tc2, 1.063 at 0 C and 0.862 at 85 C) and each CF drawn as a MIM at the corner's capacitor setting. At ss_cold_low the second has RF CF 1.19 times the first at G = 1 and 1.21 times at G = 32, where the MIM's edge counts more.

The targets are OpampSpec's: 2.5 MHz or more as simulated, which the prediction must reach with 5 % to spare for the model (2.625 MHz), 2.2 MHz or more with the drift, peaking of at most 1 dB, and 60 degrees of TRA loop margin, the tra benches' row. The model read the peaking 0.1 to 0.14 dB above the tra benches, so no allowance is added to it. The wired prediction is what the search holds: on the schematic the model read the -3 dB within 5 % of the tra benches (section Attempts), and the wiring budget took 8 to 15 degrees off the TRA loop's margin against the schematic, which the model read 2.8 degrees low at G = 1 and 7.2 degrees high at G = 32 at tt, so no allowance is added to the margin.

Each code's RF CF product is chosen on a 1 ns grid from 10 to 100 ns. G = 32 is the slowest code, because its feedback factor above about 1 MHz is CF / (CF + C_X), near 0.3. Its response is a second-order one whose damping grows with RF CF, so it takes the least product whose peaking and TRA margin hold at every corner, with and without drift. Every other code takes the largest product that keeps its least -3 dB over the corners at or above that of G = 32, so the codes meet calibration close together; a smaller product would leave G = 1 faster, and the CT bank, which only adds capacitance, cannot slow G = 1. On the block of attempt 3 (8 tail units) the plan's single product of 40 ns would leave G = 32 peaking by 1.32 dB with 54.5 degrees of TRA margin (the tool's prediction).

The CT bank is three binary bits of 2 um x 2 um MIM, 9.25 fF a step and 0 to 64.7 fF. Each code's fixed CF is its nominal CF less the mid-scale CT (code 4, 37.0 fF), so the calibration can move G = 32 both ways by 26 % of its CF (design review, DR18). The LOTA's sizing report gives, for each code, RF, the product, the nominal CF and the fixed CF (43.1 fF at G = 32, 3165.9 fF at G = 1, for products of 32 and 40 ns), and build/reports/lota.json holds them for benches/gen/tra.py, which writes the tra and xcmfb benches with the fixed CF and the mid-scale CT across RF and which the views target runs after each sizing.

The sizing report of the default specification predicts at least 1.73 MHz as simulated (G = 32, ss_cold_low, wired), 1.53 MHz with the drift (G = 8, ss_cold_low), 0.99 dB of peaking at most (G = 32, ff_hot_high with drift) and 65.4 degrees of TRA margin at least (G = 32, ff_hot_low with drift). On the schematic, as the tra benches simulate it, it predicts 1.74 to 3.06 MHz over the nine corners, with G = 1 and G = 32 within 7.3 % of each other at every corner. The forward path's results are in the LOTA and XCMFB notes (section Forward path).

The gain-bandwidth below the nulling zero is gm1 / (2 pi Cc) = 5.03 MHz at tt from the tables, but the battery's bypass capacitor and the pair's gate divide the signal on its way to the pair (to 0.87 at 1 MHz on the block of 16 tail units of attempt 1), so the open-loop gain from the summing nodes falls as 4.59 MHz / f in the half circuit. benches/gbw.sp measures the magnitude of the open-loop gain times f at 500 kHz with the loop held open at AC by 1 F from each input to its source and closed at DC by 1 MOhm from each output to the opposite input; tests/test_design.py holds the half circuit to it within 10 % at tt, and prints both figures and gm1 / (2 pi Cc).

LCCU loop
---------

LCCU3's amplifier drives CP, which closes two loops. One runs through MPB and R onto VA, the gate of MD1. The other runs onto VDDP, the gate of MD2, where RX carries MX's copy of the sink master (fed by MPC) and MXD's copy of MCQ (fed by MCS through RCS). The compensation capacitor CC runs from CP to VSS, because a capacitor of this size on VDD holds CP at VDD through the supply ramp and the sink master stays off. CX runs from VDDP to VDD and rolls the VDDP loop off below the crossover.

The tool predicts the loop with its LCCU model (shivga.design.lccu). It solves the small-signal network at each corner with every gate on CP driven by a test voltage, as the lccu bench's probe does, and each device takes its conductances and capacitances from the gm/ID tables. Its drain current also carries a transcapacitance of 0.4 times its CGS, because the kit's models give the drain 40 % of the channel charge. MPB's fT lies near the loop's crossover, and without this term the model read LCCU1's margin 7 degrees high. The model leaves out the body effect, the source junctions and the gates that the LOTA adds to CN, VCN and VDDP.

The sizing chooses CC and CX as the pair of least area that holds 54 degrees at every corner of the specification: the row's 45 degrees, 4 degrees for the model's error against the extracted block and 5 degrees for mismatch, with the 70 fF wiring budget on every node. The model read 52.0 degrees at ff_cold_high where run A4 measured 49.0 degrees on the extracted block of the same design, so the model's error was raised from 2 to 4 degrees. With the default specification the sizing chooses 68.5 um x 68.5 um for CC and 40 um x 40 um for CX. A target that no pair up to 100 um reaches stops the build. In run M5 (``signoff sim signoff/opamp.toml lccu --corner ff_cold_high --samples 40`` on commit 927530f, CC of 66 um), 40 mismatch samples of the extracted block spread the margin by 1.54 degrees of sigma. Run M6, the same call with two workers on commit fb1bf97 (CC of 68.5 um), spread it by 0.96 degrees, from 48.93 to 53.17 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, run A6 (deg)
     - Model (deg)
   * - tt
     - 55.9
     - 58.5
   * - ss_cold_low
     - 60.0
     - 62.0
   * - ss_hot_low
     - 59.9
     - 62.3
   * - ff_hot_high
     - 52.2
     - 54.8
   * - ff_cold_high
     - 51.1
     - 54.0
   * - sf_cold_low
     - 56.3
     - 58.3
   * - fs_cold_low
     - 58.2
     - 60.5
   * - ff_hot_low
     - 55.7
     - 58.3
   * - fs_hot_low
     - 61.0
     - 63.4

The least is 51.1 degrees at ff_cold_high. Over the 40 samples of run M6 there the mean is 51.27 degrees and the sigma 0.96 degrees, 6.5 sigma above the row, and the least sample reads 48.93 degrees. The fault vddp_cap_removed of signoff/opamp.toml removes CX in a copy (tests/faults/vddp_cap_removed.patch), and the row must fail. In run A6 it reads 15.3 to 26.7 degrees. Before the fix, run K1 (``signoff sim signoff/opamp.toml lccu`` on the extracted block of commit 354df54) gave 5.2 to 12.7 degrees with 10 um capacitors on CP to VDD and on VDDP.

LCCU1 and LCCU2 of the LOTA are probed by the same bench (design notes of the LOTA and XCMFB, section LCCU1 and LCCU2).

Start-up
--------

Three benches start the block. The 1 us ramp of the specification settles within 5.84 us at ss_cold_low. The 10 ms ramp and the release from the forced zero-current state (NB at VSS, PB, VDDP, CP and VCP at VDD, CN and VCN at VSS, with full supplies) are rows of the project's own configuration, each judged against the supply current and against Vx that the tool predicts for its corner, or for its point of the corner crossing. Vx is judged because a bias cell held with CN off draws within a few percent of its sized current with VDDP at VDD. A record that still moves over its last 20 us is judged at its farthest point there, so a block that starts late fails its row with a figure. Both end within 2.2 % of the prediction in current and in Vx at every corner in run A6.

The cascode-gate loop of the former bias cell (MXD on CN, MPD, VCP, MPK) had a second zero-current state: with CN off, VCP sits at VDDP, MPK is off, and VDDP stays at VDD. The schematic stayed there after the 1 us ramp at ss_cold_low. With MXD fed from MCQ the schematic settles at ss_cold_low in 5.07 us (``signoff sim signoff/opamp.toml startup --schematic --corner ss_cold_low`` on commit 6cbdd24), and tests/test_startup_state.py runs the same case and checks that no device that feeds VCP has its gate on CN. The start-up study (Corner crossing, section Start-up study) starts the block and the LOTA cell from all three benches at the nine corners, at the crossing's extreme points and over 40 mismatch samples at ss_cold_low and sf_cold_low. Five samples of the block's 10 ms ramp at sf_cold_low jump there within one time step to states beyond the rails, which the circuit cannot reach, and stand on the pending list.

The fault no_kick of signoff/opamp.toml removes the kick device MS3 in a copy (tests/faults/no_kick.patch) and must fail the release row. In run A6 the release then reads 99.5 % at ss_hot_low and fails at 8 of the 9 corners. At ff_hot_high the block without its kick device starts by leakage about 48 us after the release, which run A4 read as a record still moving; judged at its farthest point it now fails with a figure.

Bench cost
----------

The start-up bench steps at most 20 ns and stops at 32 us, which leaves a settle time at the 20 us limit its 10 us hold. The slew bench steps at most 10 ns, steps its input at 0.5 us and back 2 us later, and stops 1 us after the fall, so a rate below about 0.7 V/us gives no figure. Run B5, ``python3 benches/bench_cost.py`` on commit 3e4d84c, runs both with the decks of commit 6cbdd24 (tests/cases/startup_before.sp and tests/cases/slew_before.sp) on the same extracted block, one run at a time, and tests/test_bench_cost.py holds its committed output (tests/cases/bench_cost.txt) to 2 % and 25 s.

.. list-table:: Start-up and slew benches before and after the cut, run B5
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Before
     - After
     - Wall before (s)
     - Wall after (s)
   * - startup
     - tt
     - bias_settle_us
     - 3.103
     - 3.1
     - 110.7
     - 18.0
   * - startup
     - ss_cold_low
     - bias_settle_us
     - 5.855
     - 5.841
     - 84.9
     - 19.2
   * - slew
     - tt
     - sr_v_per_us
     - 2.3741
     - 2.3651
     - 80.1
     - 13.5
   * - slew
     - ss_cold_low
     - sr_v_per_us
     - 1.5543
     - 1.5544
     - 84.7
     - 13.3
   * - slew
     - tt
     - swing
     - 0.79112
     - 0.79102
     - 80.1
     - 13.5
   * - slew
     - ss_cold_low
     - swing
     - 0.78868
     - 0.78886
     - 84.7
     - 13.3

In run A6 (the sign-off of commit 669317d on eight cores) the specification's benches of the block spent 2174 thread-seconds, against 2729 in run A0 (``make signoff`` on commit 55c91cc, before the cut), where the start-up and slew benches took 75.8 s and 69.3 s a run. ``python3 benches/run_cost.py build/signoff/opamp/spec`` on run A6 gives the mean wall time of one run of each bench:

.. list-table:: Mean wall time of one run of each bench, run A6
   :header-rows: 1

   * - Bench
     - s a run
   * - op
     - 3.5
   * - loop
     - 6.7
   * - startup
     - 19.4
   * - slew
     - 9.1
   * - startup_slow
     - 52.4
   * - startup_release
     - 32.1
   * - swing
     - 13.0
   * - cmfb
     - 7.6
   * - lccu
     - 7.2

The saving is 555 thread-seconds, not the 1400 that the cut of the start-up and slew benches alone would give, because the op bench now reads its operating point at the end of a 60 us start-up transient instead of a DC search (section Operating points of the benches), and the 10 ms ramp and the release benches, which judge Vx as well as the current, are now the dearest benches of the block.

Common-mode loops
-----------------

In the transresistance arrangement the summing nodes have no common-mode control of their own, so they follow the output common mode through RF. The input pair's tail then moves with them, which makes a second, positive common-mode loop from the outputs through RF, the pair and the output stage back to the outputs. The CMFB bench feeds RF from the far side of its probes, so the probes break both loops and read their sum, and it refuses a return ratio of the wrong sign at 10 Hz. The loop bench refuses the same for both of its loops. In the amplifier the XCMFB holds the summing nodes.

During a slow supply ramp the CMFB loop passes through low supplies where most devices are out of saturation. An exploration run held vdd at 0.65 V and 0.7 V at ff, 85 C: with a CMFB pair of 64 um x 2 um the loop oscillated at 0.7 MHz with 0.28 V peak to peak and a return ratio of -27 degrees of phase margin, while a pair of 64 um x 1 um (the present size) was stable from 0.6 to 0.75 V. In the 10 ms ramp the oscillation once sent ngspice to a state with nodes volts beyond the rails.

Operating points of the benches
-------------------------------

The kit's res_xhigh_po body has a voltage-dependent term that overflows when a Newton step swings a node far past the rails, and the block with its free summing nodes has several DC solutions, some of them unphysical. Several mismatch samples of the op and loop benches printed an overflow error in their first Newton steps or in gmin stepping, which voids the run, and one converged on a point with VDDP at -1.5 V. In exploration runs on the schematic of the long bias core, whose scripts are not kept, source stepping failed in 8 to 24 of 31 runs with fixed counts of 10 to 100 steps, ngspice's transient fallback then left the supply current up to 16 uA off at sf_cold_low, and its adaptive stepping landed three mismatch samples at fs_hot_low on points with the outputs 0.4 V from GND. The swing bench's DC search did the same at ff_cold_high in run A5. The op bench and the swing bench therefore start the block from the supply ramp of the start-up bench, and the op bench reads its figures as the mean over the last 10 us of 60 us. The loop, CMFB and LCCU benches need a DC point for their AC sweeps, so they start with the summing nodes at GND and VDDP near 0.22 vdd and find it by source stepping alone. The loop bench takes 30 source steps, reads the return ratio of both of its blocks at 10 Hz, and if either is below 10 it finds the operating point again from the start with 15 and then 50 steps. A block that still has no loop gain then fails its rows. The start-up benches use Gear integration, because the trapezoidal rule left the supply current alternating by 2.2 uA from step to step after settling at ff_cold_high, which the start-up check read as drift.

Resistor drift
--------------

ngspice drops the temperature coefficient of res_xhigh_po. tests/test_bench_tools.py records the simulated resistance of a 1.41 um unit as 29591, 29591 and 29581 Ohm at 0, 27 and 85 C, where the model card's tc1 of -2.47e-3 gives 31624, 29591 and 25619 Ohm. The sizing tool adds that drift to its current budget and reports 148 uA at ff_hot_high with the drift, against 127 uA without it and 129.6 uA from the op bench in run A6. Vx is a ratio of resistors and does not drift.

Layout
------

``shivga build`` draws the block with the project's own primitives and its row placer and channel router, writes build/gds/opamp.gds and build/lef/opamp.lef, and labels the seven ports on met3 in the top cell. Each group of the floorplan shares one guard ring. The input pair is laid out in two rows as ABBA over BAAB with a dummy at each end of each row, and the LCCU and CMFB pairs as ABBA in one row. The MIM capacitors sit above the top row, each with its bottom plate on the node of lower impedance. The booster's sensing devices sit with the output PMOS and its sinks with the output NMOS, to keep the first-stage nodes short. The router keeps the two halves of every differential net off neighbouring trunk columns and tracks.

The block is 463.0 um x 370.7 um (171651 um2), which misses the stretch figure of 20000 um2. The long bias core, the output bias units and the longer first-stage loads widened it from 328.4 um, and LCCU3's capacitors raised it from 310.9 um. The loop model's uniform 70 fF of wiring read the G = 1 phase margin 3.5 to 8.5 degrees high against run S3 and the G = 32 margin 1 to 3.5 degrees low, which the sizing's margins of 9 and 3 degrees cover. In run A6 the model gives 71.7 degrees at G = 1 at ff_hot_high against 68.9 degrees extracted.

Output swing
------------

The swing bench drives the summing nodes of the G = 1 arrangement with cascoded mirrors, whose compliance is no wider than that of the LOTA's output branches, and ramps the differential input current from -3 to +3 times the full-swing current vdd/2/RF. Its own row allows 25 mV of fold-back. Without the boosters the output folded back by 451 mV at tt and 527 mV at ss_cold_low (the swing bench on the schematic of the landed block). With them the worst fold-back in run A6 is 9.0 mV at ss_cold_low.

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
     - 55.02 dB (sf_cold_low)
     - 54.79 dB (fs_hot_low)
     - 55.27 dB, 0.21 dB
     - 24.9
   * - Phase margin G = 1, at least 60 deg
     - 68.90 deg (ff_hot_high)
     - 66.21 deg (fs_hot_low)
     - 74.34 deg, 3.84 deg
     - 3.7
   * - Phase margin G = 32, at least 60 deg
     - 83.94 deg (ff_hot_low)
     - 81.70 deg (ff_hot_low)
     - 83.80 deg, 1.07 deg
     - 22.2
   * - Output common mode, at most 10 mV
     - 1.85 mV (ff_hot_high)
     - 5.11 mV (tt)
     - 1.84 mV, 1.27 mV of the magnitude
     - 6.4

The margin in sigma is the distance of the sample mean from the limit over the sample sigma. Every row holds three sigma or more. At ff_hot_low the G = 1 phase margin holds 3.9 sigma (75.34 degrees mean, 3.93 degrees sigma, 66.93 degrees least).

The G = 1 phase margin moves with the first-stage tail current, because the crossover rises with gm1 into the region where the output pole sets the phase (over the samples of run A1 the margin fell by 3.7 degrees for each MHz of crossover, with a correlation of -0.99). Run T1 (``python3 benches/tail_spread.py`` on commit 4b03bbc, with the netlist of commit 6cbdd24) found why the tail spread by 12.9 %. It reads each device's mismatch shift in the 40 samples of the op bench at tt and multiplies it by the current's slope against that device, and the linear sum matches each sample's change to within 4.8 % of the sigma. The bias core carried 99.7 % of the tail's variance (MN1 33 %, MP1 32 %, MP2 31 %, MN2 and RB 3.5 %, by the kit's sigma), the tail's own devices 0.3 %, and the VDDP path, LCCU3, the batteries, the CMFB, the loads and the pull-down sinks together less than 0.01 %. MN1 moves NB directly as the tail's master, which is 58 % of its slope, and the rest acts through the core current. The output stage's current spread by 10.9 %, 69 % of it from the core and 30 % from its own bias (MBS0 and MBO). A bias core of four times the gate area, tried in an earlier exploration run, had seemed to leave the tail at 11.7 %, which run T1 does not bear out.

Run T3 is the same study on the final block (commit 47d1172). The long core and the four output bias units cut the tail's spread to 4.98 % and the output stage's to 4.40 %, with a linear residual of 3.3 % and 3.5 % of the sigma.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Tail, run T1 (kit %)
     - Tail, run T3 (kit %)
     - Output stage, run T3 (kit %)
   * - MN1
     - 33.2
     - 36.3
     - 10.5
   * - MP1
     - 32.4
     - 19.5
     - 5.6
   * - MP2
     - 30.6
     - 19.1
     - 21.6
   * - RB
     - 1.8
     - 20.4
     - 23.0
   * - MN2
     - 1.7
     - 2.4
     - 2.7
   * - first-stage tail MT0 to MT3
     - 0.35
     - 2.3
     - 0
   * - output bias (MBO, MBS0 to MBS3)
     - 0
     - 0
     - 29.3
   * - output devices (MONA, MONB)
     - 0
     - 0
     - 7.2

The output common mode's spread is the CMFB's input-referred offset times 1.5 through the dividers. Its largest parts were the CMFB diode and the first-stage loads, whose current balance the CMFB pair turns into that offset. Loads and CMFB diode of L = 2.5 um, at twice the length and width of the former 1.25 um ones, and a CMFB pair of L = 2 um cut its sigma at tt from 2.83 mV (run A3) to 1.27 mV.

Attempts
--------

The runs named here by E are exploration runs of ``signoff run signoff/opamp.toml`` on intermediate work trees that are not kept, and the schematic runs are exploration too. Runs S2, S3 and A1 to A6 are evidence.

Loop gain. The landed block gave 46.6 dB at fs_hot_low because the first-stage loads (8 um x 0.75 um) were 56 mV from triode at fs, 85 C, where the output PMOS leaves them 0.25 V. Attempt 1, loads of 56 um x 2 um, gave 55.2 dB there on the schematic but left the CMFB loop with 17 degrees of phase margin. Attempt 2, loads of 40 um x 1.5 um, gave 53.4 dB with 44 to 55 degrees of CMFB margin. Attempt 3, loads of 32 um x 1.25 um with the output PMOS at L = 0.7 um, is the present design: 54.13 dB in run S2 and 53.09 dB over the mismatch samples.

Phase margin. Run E1 (Miller capacitor of 18.9 um) missed at sf_cold_low with 56.8 degrees at G = 32, with the layout's wiring. Run E2, with narrower battery resistor units and the booster's sensing devices moved next to the output stage, reached 59.7 degrees nominally and 55.7 degrees over the samples. Run E3 raised the Miller capacitor to 23.6 um: 65.5 degrees nominally. Run S2, with 25.6 um, gives 66.6 degrees nominally and 60.37 degrees over the samples. A shorter nulling resistor (15.4 um instead of 18.2 um) lowered the sample minimum to 59.4 degrees at fs_hot_low and the crossover to 10.7 MHz at ss_cold_low.

Output stage and compensation. Run S2's block had a fixed output stage of 20 units and a fixed RZ of 2 x 18.2 um, with a Miller capacitor of 25.6 um sized for the crossover alone, and drew 214.4 uA at ff_hot_high. Its G = 1 margin held 1.9 sigma over the samples and its G = 32 margin 2.4 sigma. Sizing the output stage and the compensation from the loop model gave 8 units, 40 um and 2 x 30 um (run S3): the G = 32 margin now holds 10 sigma, the current fell to 123.7 uA, the output common mode met its row in every sample, and the G = 1 margin holds 1.25 sigma. Run E4, with 10 units and RZ of 2 x 26 um from an earlier state of the loop model, gave 63.5 degrees at least over the samples at 138.8 uA. A bias core of four times the gate area, simulated on the schematic in an exploration run, left the tail current's spread at 11.7 %, so that spread does not come from the core's own devices, and its source is not found yet.

Output common mode. The landed block gave 9.9 mV sigma at tt and 27.95 mV in one sample. The spread is the CMFB's input-referred offset times 1.5, and that offset is 2 delta/(gm/ID) of the CMFB pair for a relative error delta of the current balance of the first stage. Exploration Monte Carlo runs on the schematic at tt, with the kit's mismatch switched on one group of devices at a time, gave the shares: CMFB diodes 6.6 mV, CMFB tail 4.2 mV, first-stage loads 4.0 mV, CMFB resistors 2.4 mV and CMFB pair 2.0 mV of sigma. Attempt 1 made the tails long (L = 4 um), the CMFB pair 64 um x 2 um and the divider units 0.69 um wide, and ran the CMFB diode at a quarter of the loads' current: 3.1 mV sigma, but the quarter current put the VCMFB pole below the CMFB loop's crossover. Attempt 2 ran the diode at the loads' full current (3.1 mV sigma with loads of 40 um x 1.5 um) and had 44 to 55 degrees of CMFB margin. Attempt 3, with loads of 32 um x 1.25 um and a CMFB pair of 64 um x 1 um, had 3.8 mV sigma at tt and fs_hot_low in run S2, 76 degrees of CMFB margin, and 10.13 mV in one sample. The CMFB diode alone gives 2.8 mV of that sigma. Meeting three sigma would take a diode and loads of about 250 um2 each, whose gate capacitance on VCMFB lowers the CMFB loop's second pole below its crossover, as attempt 1 showed. With the output stage of run S3 the row is met in every sample (9.59 mV at most), at 2.5 sigma.

Compensation for the forward path. The block of run A6 (4 tail units, RZ of 2 x 30 um, Cc of 3.22 pF) gave the forward path 1.62 MHz at G = 1 (ss_cold_low) and 1.50 MHz at G = 32 (fs_hot_low) in run X9, and its model predicted 1.74 and 1.67 MHz there with the plan's 40 ns, 7 to 11 % high. The attempts below were sized by the tool and simulated on the schematic with the tra benches (exploration runs on work trees that are not kept, except where a run is named).

- Attempt 1: a grid of the model over 4 to 14 tail units, RZ of 6 to 26 um, Cc of 16 to 40 um and 8 or 12 output units, with each code's RF CF chosen for peaking, showed that the plan's single product cannot hold G = 32 flat, and that the forward path needs gm1 / Cc near three times the old one. The tool's search then chose 16 tail units, 10 output units, RZ of 2 x 10 um and Cc of 35.21 um, with loads of 64 fingers on the CMFB diode of 15: on the schematic the forward path reached 3.47 and 3.29 MHz at tt and 2.92 and 2.71 MHz at ss_cold_low (G = 1 and G = 32), within 5 % of the model. But its whole sign-off, run on a copy of the work tree, gave the CMFB loop 20 degrees of margin on the extracted block, and the output common mode latched at VSS after the supply ramp at ff_hot_low, fs_cold_low and in most samples at fs_hot_low, with the outputs at -0.54 V, the pair's gates 0.26 V above VSS and VCMFB left 0.17 V below VDD; the schematic did the same at fs_cold_low, sf_cold_low and ss_cold_low. The loads of four times the CMFB diode's fingers both speed the CMFB loop and slow VCMFB with their gates, and their leakage with VCMFB near VDD outweighs the pull-downs. Four times the pull-downs alone moved the latch to other corners or threw the solver off its path.
- Attempt 2: 8 tail units with the CMFB as drawn (loads of twice the diode's fingers) started at every cold corner of low supply on the schematic, but the CMFB loop held 30.7 degrees at ff_cold_high on the schematic.
- Attempt 3: the CMFB tail and pair and the pull-downs grow with the tail, so every density of the first stage and its CMFB stays as in run A6. The CMFB tail then costs current with each tail unit, 16 tail units exceed the budget, and the 10 % model allowance and 5 degrees of TRA margin of attempt 1 left no count within it; with 5 % and none (section Forward path) the search chose 8 tail units and 12 output units. On the schematic the block started at sf_cold_low, ss_cold_low, fs_cold_low and ss_hot_low, and the forward path gave 3.30 and 3.17 MHz at tt, 2.74 and 2.57 MHz at ss_cold_low and ss_hot_low and 2.73 and 2.55 MHz at fs_hot_low, against 3.16, 3.24, 2.64, 2.66 and 2.63, 2.68 MHz predicted on the schematic: within 5 % at every one of these points, the model low at G = 1 and high at G = 32. At fs_hot_low the G = 32 bench found no working point by source stepping, and gmin stepping, now its fourth try, found it. The extracted block's op bench jumped off its path at sf_cold_low at the default tolerance, and now runs at 1e-4. Its whole sign-off then met every row but the project's 10 ms ramp: the output common mode oscillated near 200 kHz with 0.2 to 0.3 V of swing once the supply passed about 0.5 to 0.72 V, and the block then left its path, with the supply current at -42 mA or 6.5 mA at 8 of the nine corners (iq_error_pct up to 28420 %). A step of at most 0.5 us did the same, and a tolerance of 1e-4 ran past 900 s. On the schematic at ff_cold_high, the Miller capacitor and RZ of the old block did not cure it, while the old first stage with the new compensation and 6 or 7 tail units with a Miller capacitor of 40 um started without leaving the path (exploration runs).
- Attempt 4: the tail count bounded at 7, with the forward path's targets a listed miss. On the schematic the forward path gave 3.12 and 2.96 MHz at tt, 2.59 and 2.39 MHz at ss_cold_low and ss_hot_low and 2.57 and 2.37 MHz at fs_hot_low (G = 1 and G = 32), against 2.95, 3.03, 2.46, 2.48 (2.46, 2.49 at ss_hot_low) and 2.46, 2.50 MHz predicted on the schematic: within 6 % at every point, the model low at G = 1 and high at G = 32. At ss_hot_low the G = 32 bench settled with 101 uA from VDD against 151 uA at G = 1, on its first operating-point search, with X at -1.5 mV and the gain 1.1 % low: the bench's check (current into the block and X within 50 mV of GND) does not tell a partly started cell from the working point, which is not resolved. Its whole sign-off (on a copy of the work tree) met every row but two: the 10 ms ramp left its path at 7 of the nine corners (iq_error_pct up to 36800 % at ss_cold_low), and the G = 1 phase margin over 40 samples read 58.94 degrees at ff_hot_low (sample 17), with 5 of 160 values below 60.
- The present design: the tail count is bounded at 4, and the block is that of run A6. Each code's RF CF product is still chosen by the tool: 40 ns at G = 1 and 32 ns at G = 32, where the plan's 40 ns left G = 32 at 1.50 MHz at fs_hot_low in run X9.

Analysis. The forward path at G = 32 is a second-order response whose natural frequency grows as the square root of gm1 / Cc over RF (CF + C_X), and its damping needs RF CF to grow with it, which slows G = 1. gm1 costs the first stage's and, since the CMFB must grow with the loads, the CMFB's current; Cc below about 1.8 pF leaves the block's own G = 1 margin short of 69 degrees. With 7 tail units the fastest forward path that the block's margins allowed was 2.47 MHz in the model and 2.37 MHz on the schematic, against 2.5 MHz, and that block did not start from the slow ramp; with 8 it reached 2.55 MHz on the schematic and did not start either. The start-up from the slow ramp, not the current budget, bounds the first stage, and where the oscillation comes from is not found yet: the next attempt is to find it on the schematic of 8 tail units at ff_cold_high, where it shows within 76 s a run.

Bias cell and LCCU3. Run A1 (commit 6cbdd24, VCP fed from MCQ, CC of 70 um on VSS and CX of 40 um) started the block at every corner within 5.2 us and gave 56.0 to 64.3 degrees of LCCU margin, but its new layout redrew the mismatch samples, and the G = 1 phase margin over mismatch read 57.67 degrees at fs_hot_low, with 6 of 160 values below 60 degrees. Run A3 (commit e6cc54d) had the long bias core and exact PB copies: the phase margin over mismatch rose to 68.64 degrees at least, but the output common mode read 10.50 mV in sample 4 at tt. Run A4 (commit 95ad676) had the longer loads and CMFB pair and met every row, with the LCCU row at 49.0 degrees, and the fault no_kick errored at ff_hot_high instead of failing its row. Run A5 (commit dcad2ff) had LCCU3 sized with the larger model error and caught both faults, but the swing bench's DC search landed on an unphysical point at ff_cold_high. Run A6 is the block as it stands.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst in run A6
     - Corner
   * - Differential loop gain at 10 Hz, G = 1
     - at least 50 dB
     - 55.02 dB
     - sf_cold_low
   * - Loop crossover, G = 1
     - at least 10 MHz
     - 12.88 MHz
     - ss_cold_low
   * - Phase margin, G = 1 and G = 32
     - at least 60 degrees
     - 68.90 degrees (G = 1)
     - ff_hot_high
   * - CMFB phase margin
     - at least 45 degrees
     - 70.99 degrees
     - ff_hot_high
   * - CMFB loop gain at 10 Hz
     - at least 30 dB
     - 52.17 dB
     - fs_hot_low
   * - Output common mode
     - at most 10 mV
     - 1.85 mV
     - ff_hot_high
   * - Supply current
     - at most 220 uA
     - 129.6 uA
     - ff_hot_high
   * - Start-up from a 1 us ramp
     - at most 20 us
     - 5.84 us
     - ss_cold_low
   * - LCCU3 phase margin
     - at least 45 degrees
     - 51.09 degrees
     - ff_cold_high
   * - Loop gain over 40 samples
     - at least 50 dB
     - 54.79 dB
     - fs_hot_low
   * - Phase margin over 40 samples
     - at least 60 degrees
     - 66.21 degrees (G = 1)
     - fs_hot_low
   * - Output common mode over 40 samples
     - at most 10 mV
     - 5.11 mV
     - tt
   * - Slew rate (stretch)
     - at least 5 V/us
     - 1.55 V/us (missed)
     - ss_cold_low
   * - Area (stretch)
     - at most 20000 um2
     - 171651 um2 (missed)
     - layout
   * - Current after a 10 ms ramp, from the predicted value (own row)
     - at most 10 %
     - 2.16 %
     - ff_cold_high
   * - Vx after a 10 ms ramp, from the predicted value (own row)
     - at most 10 %
     - 2.17 %
     - ff_hot_high
   * - Current after release from zero current, from the predicted value (own row)
     - at most 10 %
     - 2.16 %
     - ff_cold_high
   * - Vx after release from zero current, from the predicted value (own row)
     - at most 10 %
     - 2.17 %
     - ff_hot_high
   * - Fold-back of the output swing (own row)
     - at most 25 mV
     - 9.00 mV
     - ss_cold_low

The corner crossing of run X4 (Corner crossing, section Results) found the G = 1 phase margin 0.09 degrees short at fs with high passives, 0 C and 1.32 V on the block before the bias cell was mended, a point that the sizing's nine corners do not cover. On the mended block, run X9 holds 67.8 degrees at the worst point of the crossing (ff, high passives, 85 C, 1.32 V), but the loop bench gave no figure at one point of the 135 (Corner crossing, section Results). The supply current has 41 % of margin at ff_hot_high. The 3.2 pF Miller capacitor is charged by the first-stage tail alone, so the slew rate misses the stretch figure. At ss_cold_low it also falls below the amplifier's own stretch figure of 2 V/us, and it limits the amplifier's THD at 2 MHz (LOTA and XCMFB, section Open items).
