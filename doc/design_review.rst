Design review
=============

The design review found eleven faults before any design work, a second reading of the design added three cases, a review of the next steps after the first block found five more, a review of the built op-amp block, LOTA and XCMFB found six more, and a study of the forward path's THD one more. The tables keep each one with the change that it caused and the test or run that covers it. Where the covering test belongs to a block that is not built yet, the row says so and signoff/pending holds the item. Run S3 is the whole run of ``signoff run signoff/opamp.toml`` that the design notes of the op-amp block describe (Op-amp block, first section), at the nine corners of the specification with its mismatch samples.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - At G = 32 the 400 kOhm RF faces about 100 kOhm at the summing node X when its devices are plain L = 1 um, so the G = 32 cutoff falls to 1.4 MHz.
     - Every device at X is cascoded for 1 MOhm or more, and the TRA model of the tool includes Rout.
     - The lota bench prints Rout at X (3.64 MOhm at tt in run L2 of the LOTA and XCMFB notes), and tests/test_lota.py holds it against the tool. The same test file takes the cascodes out in a copy (tests/faults/lota_no_cascodes.patch): Rout falls to 0.23 MOhm and the G = 32 cutoff from 1.92 to 1.19 MHz. The gain bench of the amplifier at every corner is not built yet (vga:amplifier).
   * - DR2
     - serious
     - Nothing sets the common mode of X, and the LOTA copy error moves X by 127 to 176 mV at G = 32.
     - XCMFB senses the op-amp gates against VDDP and steers a sink into X and X'.
     - The XCMFB is built (LOTA and XCMFB notes). The tra bench holds X within 0.74 mV at tt at both codes (run L2). With the XCMFB opened in a copy (tests/faults/xcmfb_opened.patch), X moves by only 10.7 mV at tt, because the cascoded copies are balanced at nominal; that test stays in as an expected failure. X over mismatch is not simulated yet (vga:xcmfb).
   * - DR3
     - serious
     - The integrator batteries alone give about 7 mV sigma, so about 13 of 40 samples exceed the 10 mV output DC row.
     - Small batteries, widest resistor unit, largest sources, sigma computed by the tool, offset trim if needed.
     - Not built yet: dcrej with 40 samples at every corner. Listed as vga:servo_loop.
   * - DR4
     - serious
     - A shrunk Gm2 pair cannot fail the DC gain row, which keeps 14 dB of margin.
     - The fault fails the project's check of simulated H(0) against the prediction, with a 2 dB tolerance.
     - Not built yet: [[fault]] gm2_pair_shrunk. Listed as vga:fault:gm2_pair_shrunk.
   * - DR5
     - serious
     - A constant-gm bias lowers the crossover to 7.7 MHz at ss_cold_low while the block draws its whole budget at ff_hot_high.
     - The op-amp is sized at ss_cold_low, with the ff_hot_high current as a constraint. The tool solves the constant-gm core with each device at its own VDS, which brought its ff_hot_high prediction from 15 % low to 5 % low.
     - tests/test_design.py (sizing against the op and loop benches at tt, and re-sizing for 3 pF and 8 pF held to the loop rows at tt and ss_cold_low). loop.ugf_hz and op.iq_ua in run S3: 12.22 MHz at sf_cold_low and 123.7 uA at ff_hot_high.
   * - DR6
     - serious
     - ngspice drops the temperature coefficient of res_xhigh_po, so benches miss about 14 % of current drift at 85 C.
     - The tool adds the drift to its budgets and the sizing report states it.
     - tests/test_bench_tools.py::test_resistor_drift_is_dropped; build/reports/opamp_sizing.md.
   * - DR7
     - serious
     - A native switch of L = 0.5 um leaks 5.4 MOhm off at ff and sf, 85 C, and costs 2.3 dB at G = 32.
     - Native switches of L = 0.9 um, with their leakage in the gain-error budget.
     - Not built yet: gain.error_db at ff_hot_low and a switch characterisation test. Listed as vga:feedback_array.
   * - DR8
     - serious
     - The locked output DC row had no corners, so its samples would run at tt only.
     - The locked row names all eight corners.
     - Not built yet: dcrej in the amplifier's sign-off. Listed as vga:amplifier.
   * - DR9
     - serious
     - About 66 solves per corner for the gain bench do not fit CI on 2 cores.
     - Calibration by a two-point RT fit and a CT bisection, about 36 solves per corner, sized from the first block's measured times.
     - The CI time report of the op-amp block. Run C8 (.ci/run on a clean clone of commit a05fb3a, 8 cores) took 335 s: 6 s to install, 49 s for the tables, 10 s for the views, 85 s for the tests and 185 s for the sign-off. One operating point of the extracted block takes 1.1 s and the loop bench (two blocks, two AC sweeps) 5.1 s at tt on one thread. Run C11 (.ci/run on a clean clone of commit 7d73e20 under ``taskset -c 0,1``), after the sizing from the load, its tests and the loop bench's finer source stepping were added, took 2502 s: 7 s to install, 135 s for the tables, 72 s for the views, 218 s for the tests and 2070 s for the sign-off, which ended in SIGNOFF PASS with the figures of run S3. That leaves about 1100 s of the 60 minutes on 2 cores for the amplifier.
   * - DR10
     - minor
     - A 50 fF C_X budget cannot be reached, and at 150 fF a 10 MHz op-amp has about 59.5 degrees at G = 32.
     - C_X budget of 150 fF, loaded on each input of the G = 32 loop bench. The op-amp's own input capacitance comes on top, so the pair is L = 0.5 um and the layout keeps the two halves of every differential net apart.
     - benches/loop.sp (G = 32 arrangement with 150 fF on each input), loop.pm_deg in run S3: 83.1 degrees at G = 32 (sf_cold_low) and 81.00 degrees over the mismatch samples (ff_hot_low). The sizing judges every design with this budget at both gains.
   * - DR11
     - minor
     - The differential TRA doubles the transresistance, so fL would be near 20 Hz.
     - CInt doubled to 0.8 pF x G.
     - Not built yet: gain.fl_hz (stretch). Listed as vga:servo_loop.

Second review
-------------

These cases were found by a second reading of the design. Cases 1 and 3 need the amplifier and the integrator, which are not built yet. Case 2 holds for the op-amp block and is a binding check of its sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - The XCMFB and the integrator's common-mode loop can oscillate at G = 32 while .op and .ac figures look right.
     - A probe of every common-mode loop of the extracted amplifier at G = 1 and G = 32, and a common-mode step in .tran.
     - Not built yet. Listed as shivga:review_cases. In the op-amp block, the CMFB probe breaks both common-mode loops, and the CMFB and loop benches refuse a return ratio of the wrong sign (tests/test_bench_tools.py, cmfb rows of run S3).
   * - R2.2
     - A 1 us supply ramp can kick a bias core out of its zero-current state through its gate capacitance, which a 10 ms ramp does not.
     - A start-up run with a 10 ms ramp and one released from the forced zero-current state, both judged against the sized current of each corner.
     - Rows startup_slow_ramp and startup_release of signoff/opamp.toml, tests/test_startup_check.py. Run S3: at most 6.2 % from the sized current. The fault no_kick (the kick device removed) fails the release row in run S3.
   * - R2.3
     - An offset trim chosen again at every corner hides its drift over temperature and supply.
     - Choose OT once at 27 C and 1.2 V for each sample and process, and hold it at the corner.
     - Not built yet (integrator). Listed as shivga:review_cases.

Review of the next steps
------------------------

These findings came from the review of the next steps after the first block. DR15 changed the op-amp block. DR13 to DR15 are covered in part by the LOTA and XCMFB, and the others belong to blocks that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR12
     - serious
     - A battery on the integrator's 10 GOhm input node pushes its source-minus-sink current through RInt (10 nA is 100 V).
     - The level shift sits on the driven side of RInt, and the tool lists every terminal on each integrator input node.
     - Not built yet (integrator), covered by a later issue. Listed as vga:servo_loop. The op-amp block's battery residual is reported by the tool and held against the op bench (tests/test_design.py).
   * - DR13
     - serious
     - Off tap switches sized for 1 % of RF load X so that the G = 32 margin falls to 51 to 54 degrees.
     - The tool computes C_X from its widths, and the amplifier has a margin row at G = 1 and G = 32.
     - The LOTA sizing lists C_X by contributor (298.5 fF at tt, 123.2 fF of it off tap switches by the plan's rule), and the tra bench at G = 32 carries the part that no block draws yet. Its differential margin is 81.0 degrees at tt (run L2). The extracted C_X and the amplifier's margin row come with the feedback array and the amplifier (vga:feedback_array, vga:amplifier).
   * - DR14
     - serious
     - 5 uA of XCMFB gives a loop gain of at most 5 at G = 32, too little for the battery residual.
     - The XCMFB is sized from the tool's error-current budget, with a standing source at each X.
     - The XCMFB is sized against the tool's budget (battery residual and three sigma of the LOTA copy mismatch, 1.22 uA, from run M2), and the xcmfb bench's loop gain is held against the tool's within 3 dB (tests/test_lota.py, 30.9 dB against 32.8 dB at G = 32). The budget asks for 152 uS a side and the design gives 106 uS, and the common-mode step at G = 32 overshoots by 40 %. Both stand on signoff/pending (vga:xcmfb).
   * - DR15
     - serious
     - The LOTA copies and the battery sinks mirror a diode at one VGS, so a cascoded copy does not fit in 0.54 V at vdd = 1.08 V.
     - Low-voltage cascode mirrors in the LCCU cell, the master held near 0.2 V by its own cascode, and the headroom check over every stack from X to a rail.
     - The LCCU cell and the battery sinks of the op-amp block (Op-amp block, section Circuit), tests/test_headroom.py, and run S3. The LOTA and XCMFB sizing checks every stack from X to a rail at 1.08 V (61 mV least, XCMFB sink), tests/test_lota.py refuses a stack 10 mV short of the margin and passes one 10 mV over, and the lota bench gives Rout at X at tt (run L2). Rout at every corner is predicted only (1.36 MOhm at least); the corner study is not run (vga:lota).
   * - DR16
     - serious
     - The amplifier's sign-off with its gain passes does not fit CI on 2 cores.
     - The first amplifier solve is timed before the benches are planned, and searches are bounded by counts.
     - Not built yet, covered by the amplifier's issue. Listed as vga:amplifier. The forward path's benches take 12 to 26 s a run at tt on one thread (run L2).

Review of the built blocks
--------------------------

These findings came from a review of the built op-amp block, LOTA and XCMFB and of the feedback array's trim, worked by hand and checked by simulation on the schematic of commit 55c91cc, and DR23 from a study of the forward path's THD. DR19, DR20 and DR22 changed the op-amp block, the others belong to later work. Run A6 is the whole ``signoff run signoff/opamp.toml`` of the mended block that the design notes of the op-amp block describe (Op-amp block, first section).

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR17
     - serious
     - The forward path's -3 dB at G = 32 is 1.92 MHz at tt and 1.47 MHz at ss_hot_low against the 2 MHz row, because the op-amp block's gain-bandwidth below its nulling zero is only 4.9 MHz and the TRA's own loop crosses over near 2 MHz.
     - The op-amp block's compensation search holds the forward path's -3 dB at every code and corner as a target, with the C_X of the LOTA's sizing, each code's RF CF product, the LOTA's response and the resistors' drift, and grows the first stage and its CMFB for gm1 (Op-amp block, sections Loop model and compensation and Forward path). The target is not met: 8 tail units reached 2.55 MHz and 7 reached 2.37 MHz at the slowest corner on the schematic, but the extracted block of either left its path in the 10 ms supply ramp, so the tail count stays at 4 and the forward path is a listed miss (Op-amp block, section Attempts). Each code's RF CF product is chosen for at most 1 dB of peaking (32 ns at G = 32 instead of 40 ns).
     - The tra benches of G = 1 and G = 32 at the nine corners and the crossing in signoff/lota_crossing.toml (LOTA and XCMFB, section Forward path); tests/test_lota.py holds the predicted -3 dB at tt to the tra benches within 10 % and refuses the other code's prediction and that of a Miller capacitor of twice the area; tests/test_design.py holds the gain-bandwidth below the zero to benches/gbw.sp and refuses a forward-path target of 4 MHz within the current budget; tests/test_forward.py checks the -3 dB, the peaking and the drift against hand calculations. Open: listed as vga:forward_bandwidth.
   * - DR18
     - serious
     - The CT bank only adds capacitance across RF, so every step lowers the slowest code's bandwidth and the bisection rests at zero.
     - Each code's fixed CF is its nominal value less the mid-scale CT.
     - The sizing report gives each code's nominal and fixed CF and the CT bank's step, range and mid-scale code (three bits of 9.25 fF, mid-scale 37.0 fF), and benches/gen/tra.py writes the tra and xcmfb benches with the fixed CF and the mid-scale CT from build/reports/lota.json (tests/test_lota.py and tests/test_forward.py). The bank itself, its switches and the calibration that moves it both ways are not built yet: listed as vga:feedback_array and vga:calibration.
   * - DR19
     - serious
     - The cascode-gate loop (MXD on CN, MPD, VCP, MPK) has a second zero-current state, in which the schematic stays after the 1 us ramp at ss_cold_low and the LOTA cell at sf_cold_low, ss_cold_low and 12 of 60 crossing points.
     - MXD mirrors the diode MCQ, which CP feeds, so VCP exists as soon as the LCCU amplifier drives CP (Op-amp block, section Circuit). A feed from NB was not taken, because it would put a bias-current drop on RX and move Vx off its ratio of resistors.
     - tests/test_startup_state.py (the schematic starts at ss_cold_low, and no device that feeds VCP has its gate on CN). The release benches hold VCP and VCN off too, and the slow-ramp and release rows judge Vx, which catches the state where the supply current alone does not (run A6). The start-up study (runs U7 and U8, Corner crossing, section Start-up study) starts both cells at every corner, at the crossing's extreme points and over 40 mismatch samples at ss_cold_low and sf_cold_low, but for five samples of the op-amp block's 10 ms ramp at sf_cold_low that the solver throws off their path (on the pending list), and the fault cascode_gate_from_cn, which feeds MXD from CN again, must fail its LOTA rows. The loop bench's sample 38 at ss_cold_low on the schematic now has a return ratio of 679 (run A2).
   * - DR20
     - serious
     - LCCU3's loop holds 5.2 to 12.7 degrees on the extracted block, and nothing probes LCCU1 and LCCU2.
     - LCCU3's CC from CP to VSS and its VDDP capacitor are sized from the tool's LCCU loop model. LCCU1 and LCCU2 hold 60 degrees without any capacitor.
     - The locked row lccu_phase_margin (run A6) and the fault vddp_cap_removed, which must fail it. The lccu bench on LCCU1 and LCCU2 in signoff/lota_crossing.toml at the nine corners and the crossing (runs K7 and K8), and tests/test_lccu_bench.py and tests/test_lccu_model.py.
   * - DR21
     - serious
     - The XCMFB's error budget carries 0.40 uA of copy error from the LOTA's narrow sink fingers, so it asks for more transconductance than the XCMFB has, and a 1 uA step into X crosses its final value 2 to 3 times.
     - Widen the LOTA sink fingers to 1 um and size the XCMFB from the new budget.
     - Not built yet, covered by the XCMFB work. Listed as vga:xcmfb.
   * - DR22
     - serious
     - The op-amp block's sign-off spends about 3400 thread-seconds, 1655 of them in the 1 us start-up and slew benches, so the amplifier's benches cannot fit in CI on 2 cores.
     - The start-up bench is cut to about 19 s a run and the slew bench to 9 to 14 s by their time steps, stop times and windows, with their figures within 2 % of the decks before the cut.
     - tests/test_bench_cost.py on the committed output of run B5, and the cost of every bench a run in run A6 (Op-amp block, section Bench cost).
   * - DR23
     - serious
     - At 2 MHz, 200 mVpp and G = 2 the forward path's THD exceeds 0.5 % at every corner but ff_hot_high, as the op-amp block's first stage nears its slew limit.
     - None yet.
     - Not built yet (vga:amplifier).
