LOTA and XCMFB
==============

The LOTA turns the differential input into a current into the summing nodes X and X' of the TRA. It contains two LCCUs, LCCU1 on INP and LCCU2 on INN, built by the same cell generator as LCCU3 of the op-amp block with sizes of their own. Each LCCU holds VA at VDDP, so its R carries IR = (VDDP - VIN) / R, and its MPBat and sink master carry the same current. Two output branches copy these currents N times. X takes the source copy of LCCU2 and the sink copy of LCCU1, so the current into X is N (VINP - VINN) / R and Gm1 = N / R (reference paper, section II-B, equations (2) to (5)). X' takes the other two copies.

Every copy into X is cascoded. The sink copies use the low-voltage cascode mirror of the LCCU cell: the master's drain is held near 0.2 V by its own cascode (gate VCN), and each copy's cascode has the same density, so the copy sees the VDS of its master. The source copies sit under PMOS cascodes whose gate VCPL is one VSG below a replica of VDDP. The replica is a resistor string equal to RX, fed by a cascoded copy and a half of the LCCU3 current as RX is, so it tracks VDDP without loading it.

The cascode's source admittance takes part of each copy's signal current, about 1.4 % at tt with the copies at L = 2 um. The tool computes that loss from the tables and gives each copy one finger more than N times its master's 16 (65 fingers), which brings Gm1 within 0.3 % of its target at tt.

The XCMFB holds the common mode of X and X' at GND. A differential-difference pair compares the op-amp's input gates (X plus the battery) with VDDP. The sensed half's current feeds, through a cascoded PMOS copy, an NMOS master held by its own cascode, whose copies sink from X and X'. The reference half's diode drives a cascoded PMOS source into X and X'. A rise of X therefore both sinks more and sources less. The copy that feeds the NMOS master sits under a cascode like the sources, so both paths see the same VSD and the pair balances with X at GND. X carries no resistive load. The loads and the NMOS master are 0.75 um long. At 1 um their poles sat near the loop's crossover at G = 32 and left 37 degrees of margin, and at 0.5 um the copies took Rout at X below 1 MOhm at ff_hot_high.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Meaning
   * - INP, INN
     - Differential input, common mode at GND; each draws IQ through its R
   * - XP, XN
     - Summing nodes, the LOTA's outputs and the op-amp block's inputs
   * - XCP, XCN
     - The XCMFB's outputs (cell tra only), which a testbench joins to XP and XN
   * - OUTP, OUTN
     - Outputs of the op-amp block (cell tra only)
   * - VDD, VSS, GND
     - Supplies and the 0 V reference

The build writes two cells. build/netlist/lota.spice holds the LOTA with the op-amp block's bias and LCCU3, which set VDDP and the cascode gates. build/netlist/tra.spice holds the forward path: the LOTA, the XCMFB and the op-amp block. The feedback array is not part of either, so the benches close the loop with RF strings of LOTA resistor units and ideal CF.

Sizing
------

``shivga build`` sizes both blocks on the sized op-amp block and writes build/reports/lota_sizing.md. R is the whole number of LOTA resistor units nearest N / Gm1 (8 units of 0.69 um x 3.96 um, 99.9 kOhm). The copy fingers come from the loss above. The XCMFB's transconductance is held against the error-current budget: the largest battery residual that the op-amp sizing predicts over the corners plus three sigma of the common-mode current that mismatch of the LOTA copies leaves in X. That sigma, 0.40 uA, comes from 40 fixed-seed samples of the LOTA at tt (run M2 below). The budget asks for 152 uS a side to keep X within 8 mV. The sizing stops on a Gm1 outside 40 uS +-5 % at tt, a LOTA pole below 15 MHz at tt or 8 MHz at any corner, a LOTA Rout below 1 MOhm, or a current forecast above 400 uA with the resistor drift. It reports the other misses as design errors.

The tool predicts the LOTA's pole from the LCCU loop (amplifier into CP, MPBat into VA, closed through R) and the pole of the sink master's gate. It predicts the TRA's response as ZF T / (1 + T), where T is the op-amp block's half-circuit return ratio with the total C_X on the summing node. The LOTA-TRA bandwidth is that response times the LOTA's. Equation (1) applied to the two -3 dB frequencies is reported beside it.

C_X at tt, by contributor, from the sizing report:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Contributor
     - fF
   * - LOTA source and sink cascode drains
     - 19.1
   * - XCMFB source and sink cascode drains
     - 9.6
   * - Battery sink cascode drain
     - 1.6
   * - Gm2 outputs (estimate of the plan)
     - 20.0
   * - Off tap switches of the RF string (sizing rule of the plan)
     - 123.2
   * - Bottom plates of the off CF banks (estimate of the plan)
     - 55.0
   * - Wiring (budget)
     - 70.0
   * - Total
     - 298.5

The tra and xcmfb benches load each summing node with the 268 fF that no built block draws yet.

LCCU1 and LCCU2
---------------

Each LOTA LCCU is a single loop through MPB and R, with about 2 pF of gates on CP (MPB, MPC and the output branch's copy). Those gates set the dominant pole, so no capacitor is needed. The sizing chooses the least capacitor from CP to VSS that holds 60 degrees plus the model's 2 degrees at every corner, which with the default specification is none. The lccu bench probes both loops in the lota cell with the inputs and X held at GND (``signoff sim signoff/lota_crossing.toml lccu_lota --schematic --corner C``). Run K10 is that command at the nine corners on commit 3b40203, and run K8 the same over the crossing on commit 927530f, whose bias core was still 4 um x 1 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, run K10 (deg)
     - Crossover, run K10 (MHz)
   * - tt
     - 68.8
     - 14.4
   * - ss_cold_low
     - 72.4
     - 10.9
   * - ss_hot_low
     - 71.1
     - 10.4
   * - ff_hot_high
     - 67.0
     - 16.9
   * - ff_cold_high
     - 66.0
     - 19.3
   * - sf_cold_low
     - 69.8
     - 13.8
   * - fs_cold_low
     - 72.8
     - 11.3
   * - ff_hot_low
     - 72.0
     - 10.4
   * - fs_hot_low
     - 75.6
     - 8.8

Over the crossing of run K8 the least is 64.95 degrees, at ff with high passives, 0 C and 1.32 V. The LCCU model reads the bench within 2.1 degrees and 5.3 % of crossover at the nine corners of run K7, the same command as K10 on commit 927530f. The margin is sensitive to wiring on VA: in the model, 35 fF there alone costs 13.7 degrees at ff_cold_high, so the LOTA's layout must keep VA short.

Without a capacitor on CP the LOTA's pole keeps its targets. Run P1 (``signoff sim signoff/lota_crossing.toml lota --schematic --corner C`` on commit 3b40203) gives 22.3 MHz at tt, against 15 MHz, and 12.9 MHz at the slowest corner, fs_hot_low, against 8 MHz.

Results
-------

Run L2 is ``python3 -m pytest -s tests/test_lota.py`` on the commit that gave the XCMFB its 0.75 um mirrors, on the schematic at tt. The predictions are those of the sizing report of the same build, except the gain, which comes from the later commit that stopped the sizing from counting the copy error twice.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Predicted
     - Simulated (L2)
     - Limit
   * - Gm1
     - 39.86 uS
     - 39.77 uS
     - 40 uS +-5 %
   * - LOTA pole
     - 19.0 MHz
     - 22.5 MHz
     - 15 MHz or more
   * - Rout of the LOTA at X
     - 3.50 MOhm
     - 3.64 MOhm
     - 1 MOhm or more
   * - Current drawn by each input
     - 2.67 uA
     - 2.67 uA
     -
   * - THD of the output current, 200 mVpp at 100 kHz
     -
     - 0.0048 %
     -
   * - Gain error, G = 1 and G = 32
     - -0.58 % and -0.59 %
     - -1.64 % and -0.88 %
     - within 2 %
   * - -3 dB frequency, G = 1 and G = 32
     - 2.18 and 2.02 MHz
     - 2.10 and 1.92 MHz
     -
   * - X common mode, G = 1 and G = 32
     -
     - -0.74 and -0.25 mV
     - within 10 mV
   * - Differential loop phase margin, G = 1 and G = 32
     -
     - 95.9 and 81.0 deg
     - 60 deg or more
   * - XCMFB loop gain, G = 1 and G = 32
     - 4.8 and 32.8 dB
     - 3.4 and 30.9 dB
     -
   * - XCMFB phase margin, G = 1 and G = 32
     -
     - 125.6 and 50.7 deg
     - 45 deg or more
   * - Common-mode step of 1 uA into X, G = 32
     -
     - 40 % overshoot, 2 crossings (G = 1: 5.1 %, 1 crossing)
     - no ringing

The sizing report gives the other corners as predictions. The forecast of the amplifier's current is 252 uA at ff_hot_high and 293 uA with the resistor drift, and 166 and 193 uA at fs_hot_low.

Corners
-------

Run X8 is ``signoff run -j 8 signoff/lota_crossing.toml`` on commit 354df54, on the schematic at the nine corners of the specification and at the 135 points of the crossing (five processes, three passive settings, 0, 27 and 85 C, 1.08, 1.2 and 1.32 V). The XCMFB benches ran at the nine corners only, and the start-up bench at 0 and 85 C and 1.08 and 1.32 V. The crossing column gives the worst of the points that gave a figure.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Nine corners (X8)
     - Crossing (X8)
     - Limit
   * - LOTA pole
     - 14.15 MHz (fs_hot_low)
     - 14.15 MHz (fs, high, 85 C, 1.08 V), 133 points
     - 8 MHz or more
   * - Rout of the LOTA at X
     - 3.04 MOhm (sf_cold_low)
     - 2.58 MOhm (ff, low, 85 C, 1.08 V)
     - 1 MOhm or more
   * - Gm1
     - 33.8 to 46.8 uS
     -
     - 40 uS +-5 % at tt
   * - X common mode, G = 1 and G = 32
     - -3.19 and -4.10 mV (fs_hot_low)
     - -3.29 and -4.31 mV, 129 points
     - within 10 mV
   * - Differential loop phase margin, G = 1 and G = 32
     - 88.4 and 76.8 deg
     - 77.6 and 73.4 deg, 129 points
     - 60 deg or more
   * - Gain error, G = 1 and G = 32
     - -4.55 and -3.50 % (fs_hot_low)
     -
     - within 2 % at tt
   * - -3 dB frequency, G = 1 and G = 32
     - 1.62 and 1.47 MHz (ss_hot_low)
     - 1.55 and 1.30 MHz
     - 2 MHz for the amplifier, after calibration
   * - XCMFB phase margin, G = 1 and G = 32
     - 119.0 and 46.4 deg (ff_hot_high)
     - not run
     - 45 deg or more
   * - Crossings of the common-mode step, G = 1 and G = 32
     - 1 and 2 to 3
     - not run
     - at most 1

At 6 of the 135 crossing points of each tra bench, and at 2 of the lota bench, source stepping ended off the working point and the bench gave no figure. Two more points gave figures from such a state (a G = 1 gain error of -50.9 % at fs, typical passives, 27 C, 1.2 V, and probably the G = 32 bandwidth of 1.30 MHz at ff, typical passives, 27 C, 1.2 V). A 1 us supply ramp in .tran at two of the tra points (fs, typical passives, 27 C, 1.08 V and tt, low passives, 85 C, 1.32 V) ended with X within 2.2 mV of GND, so those misses are of the solver. The two lota points (sf, high passives, 0 C, 1.32 V and ss, typical passives, 0 C, 1.2 V) are not.

Run X9 is the same crossing on commit fb1bf97, the mended bias cell and LCCU1 and LCCU2 without a capacitor (``make crossing WORKERS=6`` under ``taskset -c 2-7``, whose LOTA part ran first). The LOTA pole is 12.9 MHz at least (fs_hot_low, and fs, high passives, 85 C, 1.08 V) and 22.3 MHz at tt; LCCU1 and LCCU2 hold 65.97 degrees at least at the nine corners (ff_cold_high) and 63.95 degrees over the crossing (sf, low passives, 85 C, 1.32 V); Rout at X is 3.17 MOhm at least (2.71 MOhm over the crossing); and the cell's Vx after the 1 us ramp is 303 mV at least. The differential loop holds 87.7 and 78.8 degrees at G = 1 and G = 32. The -3 dB frequency is 1.62 MHz at G = 1 (ss_cold_low) and 1.50 MHz at G = 32 (fs_hot_low), and the gain error at G = 1 is -4.41 % at fs_hot_low. At ss_hot_low the G = 1 bench ended off the working point in all three of its operating-point searches, with 2.45 mA flowing into VDD's source, and still printed a gain error of -14.2 %, 1.40 MHz and an X common mode of 8.9 mV; a supply ramp in .tran on a copy of that deck ended with X at -1.0 mV and VDDP at 0.23 V, so those figures are of the solver. Since this run the tra and XCMFB benches give no figure from a third search off the working point (tests/test_lota.py plants a bench that accepts no point, tests/faults/tra_point_never_taken.patch), and ``signoff sim signoff/lota_crossing.toml tra_g1 --corner ss_hot_low --schematic`` on the new benches gives no figure at ss_hot_low and at its three 85 C crossing points, against 1.64 to 1.72 MHz at its 27 C points. 6 of the 135 crossing points of the G = 1 bench and 7 of the G = 32 bench gave no figure in X9. The XCMFB's G = 32 margin fell to 41.6 degrees at ff_hot_high and its step crosses its final value up to 5 times (fs_hot_low).

In run X8 the start-up bench found that the LOTA cell did not start at 0 C with ss and sf devices, at sf_cold_low and ss_cold_low and at 12 of the 60 crossing points, with VDDP at VDD. The cause was the bias cell's cascode-gate loop, which the op-amp block's notes (sections Circuit and Start-up) describe with its fix. Since the fix the cell starts from the 1 us ramp, the 10 ms ramp and the release at every point of the start-up study (Corner crossing, section Start-up study), which judges each LCCU's input current against the predicted IQ.

Forward path
------------

Run X10 is ``signoff run -j 6 signoff/lota_crossing.toml`` under ``taskset -c 2-7`` on the work tree of commit 7d2f434 of 24 December 2026, the netlists of run X9 and the tra and xcmfb benches that benches/gen/tra.py wrote from that commit's sizing report: each code's fixed CF and the mid-scale CT across RF (40 ns of RF CF at G = 1, 32 ns at G = 32, where X9 had 40 ns at both), gmin stepping as the fourth operating-point search, and the peaking above 10 kHz. It ran 20 minutes and ended in SIGNOFF FAIL, as every run of this configuration does while the LOTA has no layout.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Corner
     - G = 1 (MHz)
     - G = 32 (MHz)
     - Spread (%)
     - Predicted on the schematic, G = 1 and G = 32 (MHz)
   * - tt
     - 2.114
     - 2.084
     - 1.4
     - 2.22, 2.35
   * - ss_cold_low
     - 1.619
     - 1.609
     - 0.6
     - 1.74, 1.84
   * - ss_hot_low
     - 1.654
     - 1.607
     - 2.9
     - 1.76, 1.87
   * - ff_hot_high
     - 2.789
     - 2.705
     - 3.1
     - 2.85, 3.06
   * - ff_cold_high
     - 2.758
     - 2.723
     - 1.3
     - 2.82, 3.02
   * - sf_cold_low
     - 2.035
     - 1.978
     - 2.9
     - 2.15, 2.27
   * - fs_cold_low
     - 2.063
     - 2.034
     - 1.4
     - 2.18, 2.32
   * - ff_hot_low
     - 1.957
     - 1.852
     - 5.7
     - 2.02, 2.17
   * - fs_hot_low
     - 1.684
     - 1.609
     - 4.7
     - 1.79, 1.91

The target of 2.5 MHz at every corner is missed at seven of the nine, and the amplifier's 2 MHz row at five (vga:forward_bandwidth and vga:lota on the pending list; the op-amp block's notes, section Attempts, give the four attempts at it). G = 32 gained 7 % at its slowest corner over run X9 (1.61 against 1.50 MHz), and G = 1 and G = 32 now lie within 5.7 % of each other at every corner. The peaking above 10 kHz is 0.38 dB at most at G = 32 (ff_cold_high) and none at G = 1, and the TRA's loop holds 87.7 and 74.5 degrees at least at G = 1 and G = 32. Over the crossing the least is 1.619 MHz at G = 1 (ss, high passives, 0 C, 1.08 V) and 1.59 MHz at G = 32 (sf, high passives, 85 C, 1.08 V). The G = 32 bench gave no figure at one crossing point, where every search missed the working point, against 7 in run X9, and the G = 1 bench at none, against 6; but three points passed the benches' check in a wrong state, which the pending list names.

The model reads G = 1 within 7.5 % of these figures and G = 32 12.8 % high at tt and 14 % high at ss_cold_low, against the 10 % that the issue's fidelity asks for; on the blocks of 7 and 8 tail units it read every point within 6 % (the op-amp block's notes, section Attempts). tests/test_lota.py holds the G = 1 prediction at tt within 10 % and keeps the G = 32 one as an expected failure.

Open items
----------

The following are misses, each on signoff/pending:

- The common-mode step of 1 uA into X at G = 32 overshoots its final value by 40 % and crosses it twice at tt, against at most 10 % and one crossing, and it crosses 2 to 3 times at every corner of run X8. The loop's margin there is 50.7 degrees and its crossover 29.9 MHz. A step into X rises on C_X alone until the loop acts, so its peak exceeds the final value, which the loop gain makes small. The G = 1 loop holds 125.6 degrees and its step overshoots by 5.1 %.
- The XCMFB gives 106 uS a side at its weakest corner against the 152 uS that the budget asks for. With more tail current or copies of three, source stepping in the tra bench at G = 32 ended with X 90 to 210 mV from GND after minutes, and the design keeps three tail units and copies of two.
- The forward path's -3 dB frequency is 1.62 MHz at G = 1 (ss_cold_low) and 1.61 MHz at G = 32 (ss_hot_low) in run X10, against the 2.5 MHz that the op-amp block's sizing targets and the amplifier's 2 MHz row (section Forward path).
- The amplifier's thd bench, not built yet, will hold the THD row at 100 kHz, where the forward path meets it. At 2 MHz, the frequency at which the reference paper (section III) states its THD for the same 200 mVpp and G = 2, the forward path as built fails the 0.5 % row at every corner of the specification but ff_hot_high, and at 1 MHz it fails at ss_cold_low, because the op-amp block's first stage nears its slew limit.
- Three crossing points of run X10 passed the tra benches' operating-point check in a state that is not the working point, and one gave no figure.
- The model reads the G = 32 forward path 12.8 % high at tt.
- The XCMFB's common mode over 40 mismatch samples and with the battery-current difference has not been simulated.
- LCCU1 and LCCU2 hold 60 degrees only without wiring on VA (section LCCU1 and LCCU2), which the LOTA's layout, not built yet, must respect.
- Opening the XCMFB moves X by 10.7 mV at tt, not by the 100 mV of the review's case, because the cascoded copies are balanced at nominal. The test stays in as an expected failure.
