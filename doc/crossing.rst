Corner crossing
===============

The sign-off of the op-amp block judges its rows at the nine corners of the specification. The corner crossing judges the same rows over the whole range that the specification allows. It crosses the five processes (tt, ss, ff, sf and fs), each with typical passives and with resistors and capacitors both low and both high, with the temperatures 0, 27 and 85 C and the supplies 1.08, 1.2 and 1.32 V. That gives 15 corners and 135 points. Every row keeps the limit of the specification's row of the same name, and mismatch is left out. Like the sign-off, the crossing simulates the netlist that Magic extracts from the layout (capacitance only).

The three start-up benches take most of the time of each point, so their rows are crossed at the four extremes of temperature and supply only (0 and 85 C, 1.08 and 1.32 V), which makes 60 points. The other benches, the DC swing bench among them, run at all 135 points.

The configuration states its own corners and rows and does not include the locked limits of the specification. Included files add up and none can override another, so the nine corners and every row of the specification, its mismatch samples too, would run beside the crossing, and none of those rows could be given the temperatures and supplies of the crossing.

The two start-up rows of the project are judged against the current that the sizing predicts for the point. build/reports/opamp_corners.json holds that prediction for every process, passive setting, temperature and supply of the crossing, and the start-up check looks it up by the settings that signoff gives each run.

Running the crossing
--------------------

The crossing is not part of ``make check`` or of CI. You run it from the project's root with

::

   make crossing WORKERS=8

which builds the views and then runs ``signoff run -j 8 signoff/opamp_crossing.toml``. The report is build/signoff/opamp_crossing/report.json, and spec/table.md in the same folder lists every point. A run ends in SIGNOFF FAIL while any point misses a row. The crossing's misses are findings for the design, and the locked pending list does not let the project add rows for them.

When the specification or the project gains a row, you add its bench to the crossing as it stands in signoff/opamp.toml and repeat the row with the same figure and limit and with ``at = {temp = [0, 27, 85], vdd = [1.08, 1.2, 1.32]}``.

Results
-------

Run X9 is one crossing of the mended block on commit fb1bf97, ``signoff run -j 6 signoff/opamp_crossing.toml`` under ``taskset -c 2-7``, which took 56 minutes while the other two cores ran a CI run and then single benches. It ended in SIGNOFF FAIL, because four rows were not measured at three points (below). The figures of the loop and swing benches are read from the run's logs over the points that gave them; the others are the run's report. The start-up rows ran at the 60 extreme points and every other row at the 135 points.

.. list-table::
   :header-rows: 1
   :widths: 26 14 18 28 14

   * - Row
     - Limit
     - Worst figure
     - Crossing point
     - Run
   * - loop_gain
     - at least 50 dB
     - 54.72 dB
     - sf, low, 0 C, 1.08 V
     - X9
   * - unity_gain_frequency
     - at least 10 MHz
     - 12.88 MHz
     - ss, high, 0 C, 1.08 V
     - X9
   * - phase_margin
     - at least 60 deg
     - 67.80 deg at G = 1 (80.78 deg at G = 32)
     - ff, high, 85 C, 1.32 V
     - X9
   * - cmfb_phase_margin
     - at least 45 deg
     - 67.60 deg
     - fs, low, 85 C, 1.08 V
     - X9
   * - cmfb_loop_gain
     - at least 30 dB
     - 52.17 dB
     - fs, high, 85 C, 1.08 V
     - X9
   * - output_common_mode
     - at most 10 mV
     - 1.88 mV
     - ff, high, 85 C, 1.32 V
     - X9
   * - supply_current
     - at most 220 uA
     - 130.0 uA
     - fs, low, 85 C, 1.32 V
     - X9
   * - output_swing_foldback (own row)
     - at most 25 mV
     - 9.59 mV, 133 points
     - ss, low, 0 C, 1.08 V
     - X9
   * - startup
     - at most 20 us
     - 6.08 us
     - sf, high, 0 C, 1.08 V
     - X9
   * - startup_slow_ramp and startup_release (own rows)
     - at most 10 %
     - 3.11 %
     - ff, high, 0 C, 1.32 V
     - X9
   * - startup_slow_ramp_vx and startup_release_vx (own rows)
     - at most 10 %
     - 2.40 %
     - ff, high, 85 C, 1.32 V
     - X9
   * - lccu_phase_margin
     - at least 45 deg
     - 50.53 deg
     - sf, low, 0 C, 1.32 V
     - X9
   * - slew_rate (stretch)
     - at least 5 V/us
     - 1.55 V/us (missed at every point)
     - ss, high, 0 C, 1.08 V
     - X9

Every row that gave a figure holds at every point. The G = 1 phase margin that missed by 0.09 degrees in run X4 at fs, high passives, 0 C and 1.32 V now holds 67.8 degrees at its worst point. Three points gave no figure for a row. At tt, typical passives, 0 C and 1.32 V the loop bench's operating-point search failed (ngspice's transient fallback stopped with its time step too small), so loop_gain, unity_gain_frequency and phase_margin are not measured there. At tt, high passives, 0 C, 1.08 V and sf, high passives, 27 C, 1.08 V the swing bench ended with the outputs at 1.4 to 1.5 V, beyond the supply, which swing_check refuses. These misses are of the solver as far as the run shows, but no bench has found the working point at those three points, so they stand on the pending list.

Run X4 is one ``make crossing WORKERS=6`` on commit 7d73e20 of 23 December 2026, the block of run S3. It ran on 6 cores, and on 8 once the CI run beside it had ended. Its benches of the 10 ms ramp and of the release were stopped before they finished, to free the cores for a CI run, so the table gives the rows of the other benches, read from the run's logs, and the two start-up rows of the project are not judged in it. The crossing point is given as process, passives, temperature and supply.

.. list-table::
   :header-rows: 1
   :widths: 26 14 18 28 14

   * - Row
     - Limit
     - Worst figure
     - Crossing point
     - Run
   * - loop_gain
     - at least 50 dB
     - 53.40 dB
     - sf, low, 0 C, 1.08 V
     - X4
   * - unity_gain_frequency
     - at least 10 MHz
     - 11.59 MHz
     - sf, high, 0 C, 1.08 V
     - X4
   * - phase_margin
     - at least 60 deg
     - 59.91 deg at G = 1 (missed)
     - fs, high, 0 C, 1.32 V
     - X4
   * - cmfb_phase_margin
     - at least 45 deg
     - 87.1 deg
     - sf, low, 0 C, 1.08 V
     - X4
   * - cmfb_loop_gain
     - at least 30 dB
     - 49.5 dB
     - fs, high, 85 C, 1.08 V
     - X4
   * - output_common_mode
     - at most 10 mV
     - 2.69 mV
     - ss, low, 0 C, 1.08 V
     - X4
   * - supply_current
     - at most 220 uA
     - 126.9 uA
     - fs, low, 85 C, 1.32 V
     - X4
   * - output_swing_foldback (own row)
     - at most 25 mV
     - 9.50 mV
     - ss, low, 0 C, 1.08 V
     - X4
   * - startup
     - at most 20 us
     - 9.91 us
     - sf, high, 0 C, 1.08 V
     - X4
   * - slew_rate (stretch)
     - at least 5 V/us
     - 1.46 V/us (missed at every point)
     - sf, high, 0 C, 1.08 V
     - X4

The G = 1 phase margin misses by 0.09 degrees at fs with high passives, 0 C and 1.32 V, and holds 60.4 and 61.4 degrees at 27 and 85 C there. The sizing looks only at the nine corners of the specification, none of which pairs fs or high passives with 1.32 V. The loop model gives 66.4 degrees at that point, below the 69 degrees that the sizing asks of the model at G = 1, so a sizing over the crossing's extreme points would have refused this design. The miss stands on the pending list.

Five loop points of run X3, the same crossing on commit c0eab7d, had left one of the bench's blocks without loop gain after ngspice's transient fallback: three gave no figure and two gave false G = 1 margins of 108 and 140 degrees. In run X4 the loop bench found the working point again with 15 source steps at five points, and every loop point gave figures.

Run X2 is one ``make crossing WORKERS=8`` on commit 7a24e6c, the block of run S2 with its hand-fixed output stage. Its worst figures were 54.03 dB of loop gain, 11.14 MHz of crossover, 65.8 degrees of phase margin at fs, high passives, 0 C and 1.32 V, and 219.0 uA of supply current, and both start-up rows read 10.64 % at fs, high passives, 85 C and 1.32 V.

Start-up study
--------------

signoff/startup_study.toml starts the extracted op-amp block and the LOTA cell's schematic from the 1 us ramp, the 10 ms ramp and the release from the forced zero-current state. Each figure has three rows: the nine corners of the specification, the 15 process and passive settings of the crossing at 0 and 85 C and 1.08 and 1.32 V (60 points), and 40 fixed-seed mismatch samples at ss_cold_low and sf_cold_low. The op-amp block is judged on its settle time after the 1 us ramp and on its supply current and Vx against the tool's prediction after each start. The LOTA cell is judged on each LCCU's input current against the predicted IQ. Mismatch moves the currents away from the nominal prediction, so the mismatch rows allow 50 % (op-amp current) and 25 % (LOTA), against about 100 % for a cell that stays off, and the 1 us ramp's mismatch samples are judged by these currents and Vx, because the settle check's 10 mV band on the output common mode is narrower than mismatch moves the output. The study is not part of CI. You run it with ``make startup-study WORKERS=8``.

Its faults plant the former cascode-gate feed (tests/faults/cascode_gate_from_cn.patch, which feeds MXD from CN again) on the LOTA's 1 us ramp and release rows, and the missing kick device on the LOTA's release row and on the op-amp block's release Vx row. The extracted op-amp block starts from the 1 us ramp even with the former feed, so only the LOTA rows carry that fault.

Run U7 is one ``make startup-study WORKERS=7`` on commit 3b40203, 894 runs in 53 minutes on 7 cores, and it caught all four faults. Eight runs jumped within one time step to a state far off the working point. Five were the op-amp block's 10 ms ramp in samples 7, 19, 23, 34 and 38 at sf_cold_low, where sample 38 went from 12 uA of supply current to 9.6 mA with CP 0.9 V below VSS in 32 ns at vdd = 0.93 V. Three were the LOTA's release, in sample 22 at ss_cold_low and at sf_cold_low (2.6 mA into one LCCU) and at sf, typical passives, 85 C and 1.32 V (121 % of IQ). Copies of sample 38 and of the LOTA's two sf cases at a relative tolerance of 1e-4 followed their ramps to the working point. Run U8 ran the 10 ms ramp and the LOTA's release and slow ramp again in full at that tolerance (``signoff sim -j 8 signoff/startup_study.toml BENCH`` on commit 3e4d84c). The LOTA's benches then met every row. The op-amp block's 10 ms ramp jumped in two other samples at sf_cold_low (8 and 20, with VDDP 1.1 V above VDD in 1 ns), so the tighter tolerance moves the jumps rather than removing them, and it costs half as much time again. The op-amp block's slow-ramp bench therefore keeps the default tolerance, the LOTA's benches keep 1e-4, and the miss stands on the pending list. A rise of VDDP by more than 1 V in 1 ns across its 3.2 pF capacitor, above VDD by more than a junction drop, is not a state that the circuit can reach, and every other sample of the same benches starts within its limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nine corners
     - Crossing extremes
     - 40 samples at ss_cold_low and sf_cold_low
     - Limit
   * - Op-amp settle time after the 1 us ramp (U7)
     - 5.84 us (ss_cold_low)
     - 6.08 us (sf, high passives, 0 C, 1.08 V)
     - current 13.3 %, Vx 6.0 %
     - 20 us, mismatch 50 % and 10 %
   * - Op-amp current and Vx after the 10 ms ramp (U7)
     - 2.16 % and 2.17 %
     - 3.11 % and 2.40 %
     - 13.3 % and 6.0 % in the 75 samples that did not jump, 12410 % and 356 % in sample 38
     - 10 %, mismatch 50 % and 10 %
   * - Op-amp current and Vx after the release (U7)
     - 2.16 % and 2.17 %
     - 3.11 % and 2.40 %
     - 13.3 % and 6.0 %
     - 10 %, mismatch 50 % and 10 %
   * - LOTA input currents after the 1 us ramp (U7)
     - 2.86 % (fs_hot_low)
     - 3.53 % (fs, low passives, 85 C, 1.08 V)
     - 10.7 %
     - 10 %, mismatch 25 %
   * - LOTA input currents after the 10 ms ramp (U8)
     - 2.86 %
     - 3.53 %
     - 10.7 %
     - 10 %, mismatch 25 %
   * - LOTA input currents after the release (U8)
     - 2.86 %
     - 3.53 %
     - 10.7 %
     - 10 %, mismatch 25 %

Apart from the jumps, no run of U7 or U8 stayed in a zero-current state or away from its prediction beyond its limit. Before the bias cell was mended, the LOTA cell stayed off at sf_cold_low, ss_cold_low and 12 of the 60 crossing points (run X8), and the op-amp block's schematic stayed off after the 1 us ramp at ss_cold_low.

LOTA and forward path
---------------------

signoff/lota_crossing.toml runs the LOTA's benches on the schematic (the blocks have no layout yet) at the nine corners of the specification and at the same 135 points. ``make crossing-lota`` runs it alone, and ``make crossing`` runs it after the op-amp block's crossing, and fails if either run fails. The XCMFB benches run at the nine corners only, because each holds a transient. The start-up bench of the LOTA cell runs at the four extremes of temperature and supply, as the op-amp block's start-up rows do. Rows that the specification bounds at tt only (Gm1 and the gain error) and the bandwidth, which the amplifier must hold after calibration, are printed as stretch rows.

Run X8 is one ``signoff run -j 8 signoff/lota_crossing.toml`` on commit 354df54. The LOTA notes (section Corners) give its figures. The misses are these:

- The LOTA cell did not start at 0 C with ss and sf devices: at sf_cold_low, ss_cold_low and 12 of the 60 crossing points (X8). The bias cell is mended since, and the start-up study (section Start-up study) starts it everywhere.
- At 6 of the 135 points of each tra bench and 2 of the lota bench, the operating point search gave no figure, and two more gave figures from such a state (X8). A supply ramp at two of the tra points ended on the working point.
- The XCMFB's common-mode step at G = 32 crosses its final value 2 to 3 times at every corner (X8).

Run X9 is the same crossing on commit fb1bf97 (``make crossing WORKERS=6``, whose LOTA part then ran first and ended in SIGNOFF FAIL, so that the op-amp block's part was started alone with ``signoff run -j 6 signoff/opamp_crossing.toml``; the Makefile now runs the op-amp block first). The LOTA notes (section Corners) give its figures. The LOTA cell's Vx after the 1 us ramp is 303 mV or more at every one of the 60 points, LCCU1 and LCCU2 hold 63.95 degrees, and the G = 1 bench at ss_hot_low printed figures from a point off the working point, which its new form refuses.
