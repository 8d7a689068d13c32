Op-amp block
============

The op-amp block is the fully differential two-stage op-amp of the amplifier with everything that it needs to run on its own: the constant-gm bias with its start-up leg, VDDP, LCCU3 with the two input batteries, the free class-AB Miller op-amp and the low-voltage CMFB. It runs from VDD = +vdd/2 and VSS = -vdd/2 with vdd from 1.08 V to 1.32 V, and its inputs sit at GND. The substrate is VSS.

Run S1, which every figure below comes from unless a section names another run, is the whole ``signoff run signoff/opamp.toml`` on commit 8f52444 of 23 December 2026. It simulated the netlist that Magic extracted from build/gds/opamp.gds (capacitance only) at the eight corners of the specification and ended in SIGNOFF PASS. Run C8, the sign-off inside .ci/run on a clean clone of commit a05fb3a, whose netlist and layout are the same, gave the same figures.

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
     - Signal ground and the CMFB reference. It never taps the substrate.

Circuit
-------

The bias core is a constant-gm cell (MN1, MN2 with RB, MP1, MP2) that sets NB and PB. Its start-up leg (MS1, MS2, MS3) is a long PMOS that pulls a sense node up, a small NMOS on NB that pulls it down once the core runs, and a kick device that injects current from PB into NB while the sense node is high. It works by DC current and needs no capacitor. VDDP is VDD less the drop of one bias unit across RX, with the offset Vx chosen by the tool from the headroom window.

LCCU3 forces VDDP across its resistor string and mirrors that current into the two batteries. Each battery is an RBat string between INP and the pair's gate, fed by a sourcing PMOS and a sinking NMOS and bypassed by a 20 um x 20 um MIM capacitor.

The first stage is an NMOS pair (L = 0.5 um, 4 fingers) with a four-unit tail and PMOS loads whose gates the CMFB drives. The output stage drives each output with a PMOS from the first-stage node and an NMOS whose gate is coupled to the same node through Cbat and biased from a diode through large resistors, which makes the stage class AB. Miller capacitors with nulling resistors compensate both sides.

The CMFB senses the output common mode through resistor dividers that are pulled up towards VDD, so that an NMOS pair can compare it with the same divider on GND. The pair's diode loads set VCMFB. A feed-forward MIM capacitor across each sense divider keeps the loop's phase at high frequency.

Sizing
------

``shivga build`` sizes the block from the gm/ID tables and writes build/reports/opamp_sizing.md. The main choices are these.

- RB is solved for a unit current of 2.35 uA at tt. The core is solved with each device at its own VDS, because MP1 and MN2 see most of the supply while MN1 and MP2 are diodes. At one VDS for all four, the prediction at ff_hot_high was 15 % low, and now it is 5 % low (202 uA against 212.9 uA in run S1).
- The pair's width comes from its gm/ID of 23.5 at ss_cold_low, rounded to a multiple of four fingers for the common-centroid pattern.
- The Miller capacitor is chosen at ss_cold_low for a crossover of 1.32 times 10 MHz, with 70 fF of wiring on every signal node of the loop. That budget is a round figure below what an intermediate extraction found on the gates, the inputs, the first-stage nodes and the outputs (67 to 143 fF), part of which lies between nodes that move together.
- The CMFB diodes are sized to the density of the first-stage loads, so that the CMFB pair is balanced when the outputs sit at GND. Before that, the output common mode sat 5 to 10 mV high at every corner (the sign-off of commit 771a093).
- Vx is the middle of the window that both headroom conditions allow at the five processes and at 0 and 85 C. The window is 282 to 322 mV, so the tool reports it as a design error because it is narrower than 60 mV. The block still meets every row, and the item stays on the pending list.

At tt the tool predicts 134 uA, a crossover of 22.1 MHz, 68.8 degrees and 55.8 dB without the wiring budget. tests/test_design.py holds these predictions against the op and loop benches on the schematic.

Resistor drift
--------------

ngspice drops the temperature coefficient of res_xhigh_po. tests/test_bench_tools.py records the simulated resistance of a 1.41 um unit as 29591, 29591 and 29581 Ohm at 0, 27 and 85 C, where the model card's tc1 of -2.47e-3 gives 31624, 29591 and 25619 Ohm. Every bias current of the block is set by such a resistor, so at 85 C the real block draws about 16 % more than any bench shows. The sizing tool adds that drift to its current budget and reports 234 uA at ff_hot_high, which is above the 220 uA of the specification. The supply current row is met only as ngspice simulates it, and the drift-inclusive figure stands on the pending list. At 0 C the drift lowers the bias by 6 %, which would bring the crossover of run S1 at ss_cold_low from 11.85 MHz to about 11.1 MHz.

Layout
------

``shivga build`` draws the block with the project's own primitives and its row placer and channel router, writes build/gds/opamp.gds and build/lef/opamp.lef, and labels the seven ports on met3 in the top cell. Each group of the floorplan shares one guard ring, a P tap ring tied to VSS around NMOS and resistor groups and an N tap ring tied to VDD around PMOS groups. The input pair is laid out in two rows as ABBA over BAAB with a dummy at each end of each row, and the LCCU and CMFB pairs as ABBA in one row. The MIM capacitors sit above the top row, each with its bottom plate on the node of lower impedance: VDD for the VDDP and LCCU capacitors, the input for the battery capacitors, the output side for the Miller and feed-forward capacitors.

The rows follow the signal path, so that the pair, the batteries and the capacitors are next to each other at the top of the block. The router keeps the two halves of every differential net (INP and INN, the pair's gates, the first-stage nodes, the NMOS output gates, the nulling nodes and the outputs) off neighbouring trunk columns and tracks, and its pitches are wider than the rules need. In the first layout (the whole sign-off run of commit 7bcefa3) these nets ran side by side for up to 230 um. The extraction put 41 fF between the two gates and 25 fF between the inputs, the crossover at ss_cold_low fell from 10.9 MHz on the schematic to 7.6 MHz, and G = 32 was left with 47.8 degrees at ff_hot_low.

The block is 150.2 um x 244.4 um (36699 um2), which misses the stretch figure of 20000 um2. The rows are of unequal width and the trunks run in one bundle at the left edge, so much of the bounding box is empty. Run S1 gives 1649 fF of wiring capacitance in all.

Common-mode loops
-----------------

In the transresistance arrangement the summing nodes have no common-mode control of their own, so they follow the output common mode through RF. The input pair's tail then moves with them and changes the first-stage current through the tail's output conductance. That makes a second common-mode loop, from the outputs through RF, the pair and the output stage back to the outputs, which is positive. The CMFB loop must outweigh it, and the common-mode error is suppressed by 1 - P + T, where P is the gain of the second loop and T that of the CMFB loop.

The figures come from runs on the schematic of the sizing before layout at ss_hot_low, made with scripts that are not kept in the repository. With the CMFB opened at the gate of the loads (its DC level held through a large RC), the return ratio was 117 with the summing nodes held at GND and -22.6 with them free. The stage gains of the same runs give P of about 23 and T of about 560. The first CMFB bench broke only the sense path, so its probe read T/(1 - P) around the closed positive loop. It printed 27 to 32 dB, and its phase margin meant nothing because the ratio had the wrong sign. Three attempts on the circuit were made before the cause was found, each of which left the figure under 30 dB at some corner: a wider CMFB pair with feed-forward capacitors, a three-unit CMFB tail with a wider diode and longer pull-up strings, and a first-stage tail of L = 2 um (28.3 dB at ss_hot_low, because the tail sits at 1.8 times its saturation voltage, where a longer channel gains little). The bench now feeds RF from the far side of the probes, so the probes break both loops and read their sum, and it refuses a return ratio of the wrong sign at 10 Hz. tests/test_bench_tools.py runs it on an ideal loop against a hand figure and with the gain's sign turned. Run S1 gives 44.1 to 52.6 dB and 69.2 to 74.4 degrees.

With the CMFB saturated, the positive loop also makes a second equilibrium with both outputs above VDD. On an intermediate layout, gmin stepping landed on it in the loop bench at ff_hot_high, and a transient started near that point returned to the normal state, so the point is unstable. The op, loop and CMFB benches therefore start their operating-point search with the summing nodes at GND. A search that starts with the outputs at GND instead found a third solution at ff_cold_high (the op bench on the schematic of commit 771a093), with 48 uA and VDDP 140 mV below VDD. A transient started from its node voltages through .ic reached the normal state of 167.7 uA within 40 us, so it is unstable too, and the start-up runs from 0 V and from the zero-current state end in the normal state at that corner. That transient was run from a copy of the bench's folder, which is not kept. In the amplifier the XCMFB holds the summing nodes, which weakens the positive loop by its own loop gain, and the amplifier's common-mode loops still need the checks of the second review's first case.

Start-up
--------

Three benches start the block. The 1 us ramp of the specification settles within 7.0 us at ss_cold_low. The 10 ms ramp and the release from the forced zero-current state (NB at VSS, PB, VDDP and CP at VDD, CN at VSS, with full supplies) are rows of the project's own configuration, each judged against the current that the tool predicts for its corner. Both end within 5.6 % of it at every corner in run S1.

Control runs were made on copies of the schematic decks of the sizing before run S1, with the kick device of the start-up leg removed, at tt and ss_cold_low. The release run stayed at zero current at both corners, and the 1 us ramp stayed dead at ss_cold_low and took 24 us at tt, while the 10 ms ramp still started the core. The copies are not kept. On this core the slow ramp alone therefore does not catch a missing start-up leg, and the release run does.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst in run S1
     - Corner
   * - Differential loop gain at 10 Hz, G = 1
     - at least 50 dB
     - 50.17 dB
     - ff_hot_low
   * - Loop crossover, G = 1
     - at least 10 MHz
     - 11.85 MHz
     - ss_cold_low
   * - Phase margin, G = 1 and G = 32
     - at least 60 degrees
     - 62.2 degrees (G = 32)
     - ff_hot_low
   * - CMFB phase margin
     - at least 45 degrees
     - 69.2 degrees
     - ff_hot_high
   * - CMFB loop gain at 10 Hz
     - at least 30 dB
     - 44.1 dB
     - ff_hot_low
   * - Output common mode
     - at most 10 mV
     - 3.3 mV
     - ff_hot_high
   * - Supply current
     - at most 220 uA
     - 212.9 uA
     - ff_hot_high
   * - Start-up from a 1 us ramp
     - at most 20 us
     - 7.0 us
     - ss_cold_low
   * - Slew rate (stretch)
     - at least 5 V/us
     - 6.48 V/us
     - ss_cold_low
   * - Area (stretch)
     - at most 20000 um2
     - 36699 um2
     - layout
   * - Current after a 10 ms ramp, from the sized value (own row)
     - at most 10 %
     - 5.6 %
     - ff_hot_high
   * - Current after release from zero current, from the sized value (own row)
     - at most 10 %
     - 5.6 %
     - ff_hot_high

The DC loop gain has 0.17 dB of margin at ff_hot_low and 0.68 dB at sf_cold_low, where the pair sits 60 mV above the edge of saturation. A longer output PMOS raises the gain and costs phase margin at G = 32, and a wider one widens the headroom window and costs gain, so the present sizes sit between the two. Mismatch was not simulated, because no row of the specification asks for samples.
