Corner crossing
===============

The sign-off of the op-amp block judges its rows at the nine corners of the specification. The corner crossing judges the same rows over the whole range that the specification allows. It crosses the five processes (tt, ss, ff, sf and fs), each with typical passives and with resistors and capacitors both low and both high, with the temperatures 0, 27 and 85 C and the supplies 1.08, 1.2 and 1.32 V. That gives 15 corners and 135 points. Every row keeps the limit of the specification's row of the same name, and mismatch is left out. Like the sign-off, the crossing simulates the netlist that Magic extracts from the layout (capacitance only).

The three start-up benches take most of the time of each point, so their rows are crossed at the four extremes of temperature and supply only (0 and 85 C, 1.08 and 1.32 V), which makes 60 points. The other benches run at all 135 points. One run makes 720 simulations: the op, loop, CMFB and slew benches 135 times each and the three start-up benches 60 times each.

The configuration states its own corners and rows and does not include the locked limits of the specification. Included files add up and none can override another, so the nine corners and every row of the specification, its mismatch samples too, would run beside the crossing, and none of those rows could be given the temperatures and supplies of the crossing.

Running the crossing
--------------------

The crossing is not part of ``make check`` or of CI. You run it from the project's root with

::

   make crossing WORKERS=8

which builds the views and then runs ``signoff run -j 8 signoff/opamp_crossing.toml``. The report is build/signoff/opamp_crossing/report.json, and spec/table.md in the same folder lists every point. A run ends in SIGNOFF FAIL while any point misses a row. The crossing's misses are findings for the design, and the locked pending list does not let the project add rows for them.

When the specification gains a row, such as the DC output swing, you add its bench to the crossing as it stands in signoff/opamp.toml and repeat the row with the same figure and limit and with ``at = {temp = [0, 27, 85], vdd = [1.08, 1.2, 1.32]}``.

The two start-up rows of the project (the 10 ms ramp and the release from zero current) are judged against the current that the sizing predicts for the corner. The sizing report holds that current only for the corners of the specification, by name. Until it also holds every process, passive, temperature and supply of the crossing, both rows are simulated at the crossing but give no figure.

Results
-------

Run X1 is one ``make crossing`` on commit f3b2c01 of 23 December 2026, on two cores (``taskset -c 6,7`` with WORKERS=2). It took 5526 s, of which the simulations took 5516 s, and ended in SIGNOFF FAIL. The circuit was still being changed when it ran, so its figures describe that commit only. The crossing point is given as process, passives, temperature and supply.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 34 14

   * - Row
     - Limit
     - Worst figure
     - Crossing point
     - Run
   * - loop_gain
     - at least 50 dB
     - 46.6 dB
     - fs, high, 85 C, 1.08 V
     - X1
   * - unity_gain_frequency
     - at least 10 MHz
     - 11.85 MHz
     - ss, high, 0 C, 1.08 V
     - X1
   * - phase_margin
     - at least 60 deg
     - 62.4 deg (G = 1)
     - ff, low, 85 C, 1.32 V
     - X1
   * - cmfb_phase_margin
     - at least 45 deg
     - 67.1 deg
     - sf, low, 0 C, 1.08 V
     - X1
   * - cmfb_loop_gain
     - at least 30 dB
     - 38.8 dB
     - fs, high, 85 C, 1.08 V
     - X1
   * - output_common_mode
     - at most 10 mV
     - 7.8 mV
     - fs, high, 85 C, 1.32 V
     - X1
   * - supply_current
     - at most 220 uA
     - 215.3 uA
     - fs, low, 85 C, 1.32 V
     - X1
   * - startup
     - at most 20 us
     - 7.0 us
     - ss, high, 0 C, 1.08 V
     - X1
   * - slew_rate (stretch)
     - at least 5 V/us
     - 6.48 V/us
     - ss, high, 0 C, 1.08 V
     - X1
   * - startup_slow_ramp
     - at most 10 %
     - no figure
     - every point
     - X1
   * - startup_release
     - at most 10 %
     - no figure
     - every point
     - X1

The loop gain misses 50 dB at all nine points of fs at 85 C (46.6 to 48.2 dB, lowest with high passives at 1.08 V). The next lowest points are ff at 85 C and 1.08 V, with 50.2 dB for high passives and 50.5 dB for typical ones. The specification's corner fs_hot_low stands for the failing points.

The slew row was measured at 134 of the 135 points. At ss with typical passives, 0 C and 1.08 V, gmin stepping of the slew bench's operating point stopped on an arithmetic error in a res_xhigh_po body, and ngspice went on to a valid transient (8.16 V/us). Any ngspice error voids a run, so the point has no figure. The slew bench has no nodeset, unlike the op, loop and CMFB benches.

Each point of the full cross needs about 133 core-seconds in X1: 1 s for op, 4.3 s for loop, 1.9 s for CMFB, 33 s for slew, 57 s for the 1 us start-up, 22 s for the 10 ms ramp and 14 s for the release.
