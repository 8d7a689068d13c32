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

Run X2 is one ``make crossing WORKERS=8`` on commit 7a24e6c of 23 December 2026, on 8 cores. Its simulations took 2641 s, and it ended in SIGNOFF FAIL on the rows below that say so. The crossing point is given as process, passives, temperature and supply.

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
     - 54.03 dB
     - sf, low, 0 C, 1.08 V
     - X2
   * - unity_gain_frequency
     - at least 10 MHz
     - 11.14 MHz
     - sf, high, 0 C, 1.08 V
     - X2
   * - phase_margin
     - at least 60 deg
     - 65.8 deg
     - fs, high, 0 C, 1.32 V
     - X2
   * - cmfb_phase_margin, cmfb_loop_gain
     - at least 45 deg, at least 30 dB
     - no figure at one point (see below)
     - ff, typical, 85 C, 1.08 V
     - X2
   * - output_common_mode
     - at most 10 mV
     - 2.71 mV
     - ss, low, 0 C, 1.08 V
     - X2
   * - supply_current
     - at most 220 uA
     - 219.0 uA
     - fs, low, 85 C, 1.32 V
     - X2
   * - output_swing_foldback (own row)
     - at most 25 mV
     - 5.37 mV
     - fs, typical, 0 C, 1.08 V
     - X2
   * - startup
     - at most 20 us
     - 9.92 us
     - ss, low, 0 C, 1.08 V
     - X2
   * - startup_slow_ramp, startup_release (own rows)
     - at most 10 %
     - 10.64 % (missed)
     - fs, high, 85 C, 1.32 V
     - X2
   * - slew_rate (stretch)
     - at least 5 V/us
     - 3.66 V/us (missed at 38 of 135 points)
     - sf, high, 0 C, 1.08 V
     - X2

The loop gain, crossover, phase margin and output common mode hold at every point with margin. The supply current holds with 1.0 uA to spare at fs, 85 C and 1.32 V with low passives, where the bias core and the output stage draw most.

At one point (ff, typical passives, 85 C, 1.08 V) the CMFB bench's operating point ended on one of the block's far solutions, with the summing nodes at 26.5 V, so its return ratio read -44.6 dB and no crossover was found. The bench now checks that its operating point lies within the rails and otherwise starts again with the outputs held at GND as well. Run on that point's header and extracted netlist alone, in a folder that is not kept, it gave 54.0 dB and 78.9 degrees from the second start. A second crossing run has not been made on the changed bench.

Both start-up rows end at 10.64 % from the current that the tool predicts at fs, high passives, 85 C and 1.32 V, the only point of 60 above 10 %. The block starts and settles at that point. The miss is the tool's current model, which reads the supply current there about a tenth low. The two rows give the same figure at every point because both runs settle on the same current.

The slew rate, a stretch row, misses 5 V/us at 38 points, all at low supply or slow NMOS, because the larger Miller capacitor that the phase margin needed slows the first stage.
