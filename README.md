# Shivga

Shivga sizes a low-voltage variable-gain amplifier on SKY130 from gm/ID tables, writes its SPICE netlist, GDS and LEF, and proves the result with the kit's DRC and LVS, extraction and ngspice testbenches over corners and mismatch. The amplifier is the LOTA-TRA circuit of the reference paper (A CMOS low-voltage amplifier with approximately constant bandwidth and DC rejection). It runs from 1.2 V split as plus and minus 0.6 V around GND.

The first block is the fully differential op-amp with its common-mode feedback, signed off on its own. It contains the constant-gm bias with its start-up leg, VDDP, LCCU3 with the two input batteries, the two-stage free class-AB Miller op-amp and the low-voltage CMFB. Its design notes are in doc/opamp.rst, and the findings of the design review with the tests that cover them in doc/design_review.rst. The second block, the LOTA with its summing-node common-mode loop (XCMFB), is sized and simulated on the schematic with the op-amp block as its transresistance stage; its notes are in doc/lota.rst.

## Set-up

You need the tools that the `chip` machine carries: ngspice, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT` and the sign-off command `signoff`. The Python packages (numpy, gdstk, sympy and pytest) are listed in pyproject.toml, and .ci/run installs them with the package.

```
make
make check
```

`make` builds every gm/ID table, netlist, GDS and LEF from source on the default kit (SKY130) into build/. `make check` runs the tests and then `signoff run signoff/opamp.toml`. The project needs the machine's sign-off command `signoff`, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which CI prints.

Each block's sign-off judges the layout primitives that the block uses. The primitives that no block uses yet are judged apart: run `make gallery` and then `signoff run signoff/primitives.toml --only drc,lvs`. This gallery is not part of `make check` or CI.

## Commands

| Command | What it does |
|---|---|
| `shivga tables` | Sweeps nfet_01v8_lvt and pfet_01v8_lvt in ngspice at tt, ss, ff, sf and fs and at 0, 27 and 85 C, and writes build/gmid/ |
| `shivga build` | Sizes the op-amp block, then the LOTA and the XCMFB on it (build/netlist/lota.spice, build/netlist/tra.spice, build/reports/lota_sizing.md, and lota.json with LCCU1 and LCCU2's loop at every corner and the LCCUs' predicted IQ at every corner and crossing point), writes build/netlist/opamp.spice, build/gds/opamp.gds, build/lef/opamp.lef, the sizing report build/reports/opamp_sizing.md (headroom study, output stage and compensation with the least loop figures over the corners, LCCU3's capacitors with its loop at every corner, predictions, fixed choices, battery residual) and build/reports/opamp_corners.json, the predicted currents and Vx at every corner of the specification and every point of the corner crossing |
| `shivga build --spec FILE` | The same from an `[opamp]` table of specification keys, for example another `load_cap`; an unknown or garbled key, or a design that cannot hold its phase margins within the current budget, stops the build before anything is written |
| `python3 benches/lota_spread.py` | Runs 40 fixed-seed mismatch samples of the LOTA at tt and prints the spread of the current that it leaves in the summing nodes, which the XCMFB's error-current budget takes as an input |
| `python3 benches/gen/tra.py [build/reports/lota.json]` | Writes the forward-path benches tra_g1, tra_g32, xcmfb_g1 and xcmfb_g32 with each code's fixed CF and the mid-scale CT of the LOTA sizing report; `make views` runs it after each sizing |
| `python3 benches/current_spread.py` | Runs 40 fixed-seed mismatch samples of the op-amp block's DC operating point (benches/op_dc.sp) on the sized schematic at tt and prints the spread of the first-stage tail and output-stage currents, which the sizing's mismatch margin takes as inputs |
| `python3 benches/tail_spread.py` | Runs the same 40 samples with the slope of the tail and output-stage currents against every transistor's threshold shift and every resistor unit, and prints each device's and each group's share of the spread, with the residual of the linear sum. It ends with an error where that residual exceeds 10 % of the sigma or the shifts that it reads do not spread as the kit's mismatch |
| `signoff sim signoff/opamp.toml BENCH --schematic` | Runs one testbench on the schematic while you design |
| `python3 benches/bench_cost.py` | Runs the start-up and slew decks of commit 6cbdd24 and the cut ones at tt and ss_cold_low through `signoff sim`, one at a time, and writes their figures and wall times to tests/cases/bench_cost.txt |
| `python3 benches/run_cost.py [build/signoff/opamp/spec]` | Prints the seconds that each bench of the last sign-off run took a run, from its run folders |
| `make crossing` | Runs the corner crossing of the op-amp block (signoff/opamp_crossing.toml) over 15 process and passive settings, 0, 27 and 85 C and 1.08, 1.2 and 1.32 V. It took 56 minutes on 6 cores in run X9 and is not part of `make check` or CI; doc/crossing.rst gives its figures. It then runs the LOTA and forward-path benches on the schematic at the nine corners of the specification and the same crossing (signoff/lota_crossing.toml, 26 minutes on 6 cores), as `make crossing-lota` does alone, and fails if either run fails |
| `make startup-study` | Starts the extracted op-amp block and the LOTA cell's schematic from a 1 us ramp, a 10 ms ramp and the released zero-current state (signoff/startup_study.toml), at the nine corners of the specification, at 0 and 85 C and 1.08 and 1.32 V for each setting of the crossing, and over 40 mismatch samples at ss_cold_low and sf_cold_low. Its 894 runs take about 8.4 core-hours, a little over an hour on 8 cores, and it is not part of `make check` or CI |
| `make gallery` | Writes one cell and its schematic into build/gallery/ for each primitive that no block uses yet: the native switch, transistors with end dummies, a single resistor, via stacks and wires |

## Layout of the repository

| Folder | Contents |
|---|---|
| shivga/ | The tool: kit, gm/ID tables, sizing, netlists, layout primitives, placer and router, LEF |
| benches/ | ngspice testbenches of the sign-off (op, loop, cmfb, startup, slew, and the project's own startup_slow, startup_release and swing, and gbw, the open-loop gain-bandwidth that the tests hold the sizing to), and of the LOTA and the forward path (lota, lota_startup, lota_startup_slow, lota_startup_release, tra_g1, tra_g32, xcmfb_g1, xcmfb_g32, with the THD, common-mode step and start-up scripts) |
| signoff/ | The sign-off configuration, the locked specification copies and the pending list |
| tests/ | pytest tests; tests/cases holds inputs that the project writes, tests/fixtures files from elsewhere |
| doc/ | Design notes and the design review table |

## Packages

The layout is written with gdstk, and sympy is installed for the derivation of equation (9) (lcapy would serve too). Both are served by PyPI.
