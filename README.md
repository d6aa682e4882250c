# field-doubler

field-doubler is a current-reuse even-harmonic downconversion mixer IP on IHP SG13G2 with sg13_lv devices at 1.2 V.
It mixes a 905 MHz RF input against the second harmonic of a 450 MHz LO and delivers a 5 MHz differential IF into a 2 kohm and 2 pF load.
A parallel NMOS LO pair in weak inversion draws current pulses at 2f_LO, so the LO fundamental cancels at its common node.
An RF NMOS pair on that node converts, and an RF PMOS pair above it reuses the same current.
A DC test mode lets a production tester with DC instruments predict the conversion gain.

## Block diagram

```
 RFP/RFN --fd_match--+-- RFGP/RFGN --+=[ RF NMOS pair ]=+-- IFMP/IFMN --[fd_ifbuf]-- IFP/IFN
                [fd_input_rf]        +=[ Ccp -- RF PMOS pair (self-biased from TAP) ]
 LOP/LON --fd_match--+-- LOGP/LOGN ----=[ LO NMOS pair (drains at COM) ]
                [fd_input_lo]
 IBIAS -- [fd_bias] -- VBLO VBRN VBUF VSINK VTR      XCM -- [fd_trim] -- TAP
                       (VBUFQ, the I/Q pair's second buffer reference, tied to VBUF)
 TEST_EN and test controls -- [fd_testsw] -- ATBP/ATBN, BIAS_OFF

 [ ] drawn by its own script in layout/ and extracted: fd_core (the stack) and every block in brackets
     fd_match (the lumped inductor and its shunt MIM) and the top stay schematic
```

| block | file | layout | contents |
|---|---|---|---|
| fd_match | cells/fd_match.spice | lumped | one L-match leg, series inductor with its Q 8 loss, MIM shunt |
| fd_input_rf | cells/fd_input_rf.spice | layout/fd_input_rf.tcl | RF gate bias behind a BIAS_OFF switch, rppd and MIM termination |
| fd_input_lo | cells/fd_input_lo.spice | layout/fd_input_lo.tcl | the same for the LO gates, with their own resistor lengths |
| fd_core | cells/fd_core.spice | layout/fd_core.tcl | LO pair, RF NMOS and PMOS pairs, self-bias, rppd loads, IF node capacitors |
| fd_trim | cells/fd_trim.spice | layout/fd_trim.tcl | shift resistor and 10 uA bleed legs switched by TRIM0 and TRIM1 |
| fd_ifbuf | cells/fd_ifbuf.spice | layout/fd_ifbuf.tcl | AC-coupled NMOS source followers |
| fd_bias | cells/fd_bias.spice | layout/fd_bias.tcl | threshold-referred VBLO, replica VBRN, buffer and trim references |
| fd_testsw | cells/fd_testsw.spice | layout/fd_testsw.tcl | TEST_EN gating and T-switch taps onto the test bus |
| field_doubler | cells/field_doubler.spice | schematic | the top, with estimated wire loads between the blocks |
| fd_iq | cells/fd_iq.spice | schematic | the I/Q pair's top: two cores on one RF gate node with their own LO ports, trims, buffers and test switches, one bias generator |

## Results

All figures below come from one run of `env HOME= CI=true bash .ci/run` in a clean clone of commit 3d5351a, which brings the I/Q pair and the second buffer reference leg of fd_bias.
Every on-chip block was drawn, checked and extracted (capacitance only) in that run, and the benches of signoff/field_doubler.toml simulate each block's extraction with its parallel fingers merged (build/layout/BLOCK_merged.spice), inside the schematic top with its estimated wire loads and the lumped matches.
Corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).
Mismatch rows take the worst of 12 fixed-seed samples.
signoff words its rows as met "on the schematic", because the top and the matches are schematic; each drawn block is the merged extraction that it checked against the block's schematic in the same run.

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| conversion gain, RF available voltage to IF at the load (dB) | conv | at least 4 | 11.3 | 13.6 | 8.9 |
| IF tone frequency (MHz) | conv | 4.9 to 5.1 | 4.997 | 4.999 | 4.995 |
| power with 0 dBm LO, IBIAS included (mW) | conv | at most 2.6 | 1.446 | | |
| input 1 dB compression (dBm) | p1db | at least -18 | -14.0 | -15.1 | -14.0 |
| largest gate voltage across a core device (V) | p1db | at most 1.2 | 0.79 | 0.87 | 0.71 |
| supply rejection at 2 MHz, worst of 12 samples (dB) | psrr | at least 30 | 39.2 | 34.2 | 40.1 |
| 2f_LO power into the RF source, worst of 12 samples (dBm) | leak | at most -35 | -51.2 | | |
| CM loop phase margin, least of LO rest and crest (deg) | cmloop | at least 45 | 78.7 | 77.7 | 90.7 |
| start-up settling after VDD at 90% on a 1 us ramp, with 20 pF source blocks and the 10 uA reference flowing before the ramp (us) | startup | at most 5 | 1.53 | 2.18 | 1.03 |
| DC test prediction error, controller in d_cosim (dB) | prodtest | at most 1.5 | 0.18 | 0.64 | 0.24 |
| DSB noise figure, estimate from .noise (dB) | noise | stretch, at most 14 | 19.1 | 18.1 | 20.4 |
| drawn core alone, IF tone frequency (MHz), fd_core.toml | core | 4.9 to 5.1 | 4.982 | 4.990 | 4.984 |

The project's own rows, with limits from the plan's budgets written before each part was run:

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| least PMOS source-drain voltage at -14 dBm (V) | p1db | at least 0.12 | 0.161 | 0.154 | 0.156 |
| conversion gain with the LO at -3 dBm (dB) | lo_range | at least 4 | 8.1 | 10.3 | 6.2 |
| conversion gain with the LO at +3 dBm (dB) | lo_range | at least 4 | 12.6 | 14.4 | 10.3 |
| largest gate voltage with the LO at +3 dBm (V) | lo_range | at most 1.2 | 0.97 | 1.05 | 0.88 |
| IF output operating point settled within 5 mV (us) | startup | at most 5 | 2.01 | 3.14 | 0.64 |
| power at tt (mW) | conv | at most 1.45 | 1.446 | | |
| supply rejection at 2 MHz against the 36 dB budget (dB) | psrr | at least 36 | 39.2 | **34.2, missed** | 40.1 |
| RF termination at 905 MHz (ohm), fd_input_rf.toml | input_rf | 245 to 350 | 297 | 323 | 271 |
| LO termination at 450 MHz (ohm), fd_input_lo.toml | input_lo | 210 to 265 | 237 | 257 | 217 |
| trim shift at code 01 (V), fd_trim.toml | blk_trim | 0.11 to 0.2 | 0.151 | 0.159 | 0.142 |
| IF buffer gain into 2 kohm and 2 pF (dB), fd_ifbuf.toml | blk_ifbuf | at least -3.5 | -3.08 | -2.83 | -3.37 |
| LO drop below the threshold replica (V), fd_bias.toml | blk_bias_drop | 0.12 to 0.22 | 0.166 | 0.180 | 0.152 |
| worst test tap read error (mV), fd_testsw.toml | blk_testsw | at most 1 | 0.82 | 0.91 | 0.89 |

The block rows are each from the block's own bench on its extraction alone.
The supply rejection budget misses at slow_cold, so field_doubler.toml ends in SIGNOFF OPEN with that row in signoff/pending, and every block configuration ends in SIGNOFF PASS.
The threshold and length mismatch of the RF NMOS pair sets it, and three attempts to reach 36 dB each broke another row (doc/notes/supply-rejection-budget.rst).
The specification's own 30 dB row holds at every corner.

| figure | bench | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| model against transistor conversion gain (dB) | model | at most 1 | 0.19 | 0.07 | 0.09 | model, parameters from the extracted blocks |
| two-tone input intercept of the model (dBm) | model | stretch, at least -6 | -2.8 | -4.0 | 0.0 | model |
| controller testbench failures | ctrl_tb | 0 | 0 | | | RTL and model in Icarus |
| controller outputs unknown after reset | ctrl_tb | 0 | 0 | | | RTL in Icarus |
| worst setup and hold slack at slow and fast, 5% derate (ns) | ctrl_flow | at least 0 | 13.15 and 0.12 | | | routed netlist, OpenROAD |
| detailed-route violations | ctrl_flow | 0 | 0 | | | routed netlist, OpenROAD |

The datasheet is doc/datasheet.md.
The whole run of commit 3d5351a took 21 minutes 41 s on 8 cores: the layouts, unit tests, rules and the seven block configurations about 5 minutes together, the spec check of field_doubler.toml 952 s and its faults 128 s.
A second clean-clone run, of commit 7205ad4, which changes only documents and comments after 3d5351a, gave the same value for every row in 18 minutes 34 s (spec check 777 s, faults 115 s).
Neither run signed off the I/Q pair's configuration, signoff/field_doubler_iq.toml; `make test` runs it with every other configuration in signoff/ since commit dd5be03.
The clean-clone run of dd5be03 (`env HOME= CI=true bash .ci/run`, 8 cores) passed in 30 minutes 52 s, 52 s over the 30 minutes that CI aims at (signoff/pending): SIGNOFF PASS for the seven block configurations and for field_doubler_iq.toml (spec check 649 s, faults 60 s), and SIGNOFF OPEN for field_doubler.toml (spec check 771 s, faults 113 s), open only for supply_rejection_budget.
Every row of both configurations gave the same value as the runs that wrote the datasheet's tables, the pair's as `make iq_signoff` (runs/field_doubler_iq_signoff.txt).
Every bench of field_doubler.toml but noise runs with ngspice's KLU solver since commit 3d5351a; the clean-clone runs before it, with the sparse solver, took 28 minutes 5 s (commit 142cb2e, spec check 1244 s) and 32 minutes 14 s (commit 0750bd3, spec check 1450 s, on a machine shared for part of the run).
The merged netlists of the new blocks hold 6 to 63 devices each, and no bench was timed on Magic's finger-by-finger extraction of them.

### Recorded runs

The one-off runs are in runs/, each with the make target that writes it:

- supply rejection with the landed bias generator on the schematic core and on the extracted core at slow_cold (`make psrr_shares`, made in a checkout of commit 5fc41cd, before the other blocks were drawn);
- supply rejection at 1, 2 and 4 MHz on 12 samples at every corner, drawn blocks extracted (`make psrr_frequencies`): 35.2, 34.2 and 34.8 dB at slow_cold, 34.1 dB at 4 MHz at fast_hot, and at least 36 dB elsewhere;
- supply rejection with one imbalance at a time on the schematic at slow_cold (`make psrr_sensitivity`);
- the block benches at the crossings of the specification's ranges (`make crossings`, drawn blocks extracted), where every row of the specification holds and two of the blocks' own rows miss, listed in signoff/pending (doc/notes/crossings-drawn-blocks.rst);
- p1db, two tones, the LO level from -6 to +6 dBm and the model bench at tt for the datasheet's curves.
- the I/Q pair's whole sign-off (`make iq_signoff`), its iq bench with a 1.6 to 2.4 us window beside the 400 to 600 ns window of its rows (`make iq_window`), and with the Q LO inductors at plus and minus 1% (`make iq_lo_inductor`).

Some runs were made on earlier states of the design and say so in their first line: the threshold against length, the trim sweep and bleed, the LO level sweep of the production-test formula, the production-test error on 12 mismatch samples, the model with the planted LO bias fault, and the run time of one bench on the schematic, on Magic's extraction and on the merged netlist of fd_core.

## I/Q pair

cells/fd_iq.spice is the I/Q pair that the specification names as later work: two fd_core on one RF gate node, each with its own LO port, trim block, IF buffer and test switch, and one bias generator.
Since the core mixes with 2f_LO, LOQ driven 45 degrees after LOI puts the Q channel 90 degrees ahead of I at the IF.

```
 LOIP/LOIN --fd_match--[fd_input_lo]-- LOGIP/LOGIN --[fd_core I]-- IFMIP/IFMIN --[fd_ifbuf I]-- IFIP/IFIN
                                                       |   [fd_trim I]   [fd_testsw I]-- ATBP/ATBN
 RFP/RFN --fd_match--[fd_input_rf]-- RFGP/RFGN, one gate node for both cores
                                                       |   [fd_trim Q]   [fd_testsw Q]-- ATBQP/ATBQN
 LOQP/LOQN --fd_match--[fd_input_lo]-- LOGQP/LOGQN --[fd_core Q]-- IFMQP/IFMQN --[fd_ifbuf Q]-- IFQP/IFQN
 IBIAS -- [fd_bias] -- VBLO VBRN VSINK VTR to both cores, VBUF to buffer I, VBUFQ to buffer Q

 [ ] drawn and extracted as in the single mixer; the pair's own floor plan is not drawn, and estimated wire
     loads for the two cores mirrored about the RF gate axis stand between the blocks
```

Both cores load one RF gate node, so the termination and two PMOS coupling branches present about 152 ohm in place of 200, and the RF match is recomputed for it (12.6 nH and 0.85 pF in place of 15.2 nH and 1.0 pF).
fd_bias has a second buffer reference leg with its own filter, VBUFQ, so each buffer's gates settle from their own source; the single mixer ties both legs to its one buffer.

The pair's rows are the project's own, in signoff/field_doubler_iq.toml, with the limits of the plan's budget table for the pair written before the pair was first run; signed_phase, added so that the planted fault costs one run in place of 36, takes the 2 degree budget of quadrature_phase.
`make test` signs off the pair's configuration with the others. The figures below are from the recorded run `make iq_signoff` (runs/field_doubler_iq_signoff.txt), a `signoff run signoff/field_doubler_iq.toml` made on the tree that became commit 3d5351a (which changed after the run only in documents, records, the Makefile, the pending list and the form of one post step, whose output on that run's loop records is the same), and it ended in SIGNOFF PASS: every row below holds at every corner, and the planted fault of exchanged LO ports is caught by the signed phase (-90.19 degrees against 88 to 92).
Every figure is from the drawn blocks extracted with merged fingers inside the schematic pair top with its estimated wire loads and the lumped matches; mismatch rows are the worst of 12 fixed-seed samples at each corner.
The table is written by scripts/datasheet_table.py from that run's values.

<!-- pair table, written by scripts/datasheet_table.py -->
| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| startup | iq_startup | at most 5 | 2.68 | 3.86 | 1.48 | 1.48 | 3.86 | us | extracted blocks, schematic top with wire loads |
| input_p1db_i | iq_p1db | at least -18 | -14 | -14 | -14 | -14 | -14 | dBm | extracted blocks, schematic top with wire loads |
| input_p1db_q | iq_p1db | at least -18 | -14 | -14.34 | -14 | -14.34 | -14 | dBm | extracted blocks, schematic top with wire loads |
| conversion_gain_i | iq | at least 4 | 10.37 | 12.61 | 8.024 | 8.024 | 12.82 | dB | extracted blocks, schematic top with wire loads |
| conversion_gain_q | iq | at least 4 | 10.38 | 12.6 | 8.031 | 8.031 | 12.81 | dB | extracted blocks, schematic top with wire loads |
| gain_imbalance | iq | at most 0.7 | 0.0643 | 0.0565 | 0.0764 | 0.001 | 0.0764 | dB | extracted blocks, schematic top with wire loads |
| quadrature_phase | iq | at most 2 | 0.4879 | 0.3343 | 0.665 | 0.0128 | 0.665 | deg | extracted blocks, schematic top with wire loads |
| signed_phase | iq | at least 88, at most 92 | 90.19 |  |  | 90.19 | 90.19 | deg | extracted blocks, schematic top with wire loads |
| image_rejection | iq | at least 25 | 47.37 | 48.43 | 44.65 | 44.65 | 69.87 | dB | extracted blocks, schematic top with wire loads |
| lo2_leakage | iq | at most -35 | -49.22 |  |  | -51.02 | -49.22 | dBm | extracted blocks, schematic top with wire loads |
| power | iq | at most 3.2 | 2.712 |  |  | 2.304 | 2.712 | mW | extracted blocks, schematic top with wire loads |
| cm_stability_i | iq_cmloop | at least 45 | 78.62 | 77.7 | 90.69 | 77.7 | 90.69 | deg | extracted blocks, schematic top with wire loads |
| cm_stability_q | iq_cmloop | at least 45 | 78.61 | 77.69 | 90.68 | 77.69 | 90.68 | deg | extracted blocks, schematic top with wire loads |
<!-- end of pair table -->

Compression is a lower bound of -14 dBm, the bench's highest level, wherever neither channel falls by 1 dB there (all but Q at slow_cold).
Start-up is set by the I buffer's gates at tt and slow_cold (the Q buffer's settle at the same time) and by the supply current at fast_hot.
The recorded iq run with a 1.6 to 2.4 us window reads the phase 0.09 degree and the gains 0.05 dB above the 400 to 600 ns window of the rows (runs/iq_window_tt.txt), and the Q LO inductors at plus and minus 1% move the phase by +1.10 and -1.10 degrees (runs/iq_lo_inductor_tt.txt), so the datasheet asks for the Q inductors within 1% of the I ones.
The pair's own floor plan and its production test are not built (signoff/pending).

## Layout

![Every drawn block](doc/drawn_blocks.png)

Every on-chip block is drawn by its own Magic Tcl script in layout/ from the kit's device generators (layout/draw.tcl holds the drawing procedures they share), checked by `signoff run signoff/BLOCK.toml` (the kit's DRC deck and LVS), extracted with capacitance only, and measured by layout/check_rules.py for LU.b and the wide-metal spacing rules.
In the run of commit 3d5351a every block showed no DRC error and an LVS match, and check_rules.py found no violation, with the farthest N+ at most 6.9 um from a substrate tie.

| block | size | area (um2) | matching |
|---|---|---|---|
| fd_core | 184.6 um by 75.0 um | 13845 | LO pair D ABBA ABBA D and RF NMOS pair D ABBA ABBA ABBA D in their own p-tap rings, RF PMOS pair D ABBA ABBA ABBA D in one n-well, resistors D ABBA D, MIMs in mirrored pairs, COM one Metal4 strap on the axis |
| fd_bias | 148.8 um by 99.1 um | 14745 | the six PMOS mirror devices as one common-centroid array of 153 unit fingers in one n-well, each replica beside its resistors, resistor groups with dummies |
| fd_input_rf | 132.4 um by 61.2 um | 8103 | bias resistors interleaved between dummies, terminations and MIMs mirrored, the BIAS_OFF gate on the axis |
| fd_input_lo | 132.4 um by 61.2 um | 8103 | as fd_input_rf, with its own lengths |
| fd_ifbuf | 121.8 um by 37.7 um | 4597 | followers D A BB AA BB AA BB AA BB AA BB A D, sinks D ABBA ABBA ABBA ABBA ABBA ABBA D, MIMs and rhigh mirrored |
| fd_testsw | 76.1 um by 40.1 um | 3053 | P and N taps of each pair mirrored about the axis, the gating logic in the middle |
| fd_trim | 19.2 um by 51.2 um | 980 | legs D B0 T1A T0 T1B B1 D in one row, all in the same orientation, the shift resistor at the end |
| all drawn blocks | | 53426 | sum of the blocks, before placement |

Every port, and every inner net that a bench probes, is labelled on metal in each block's top cell, and every MIM is written top plate first in its schematic exactly as drawn.
Two faults are planted in layout scripts: one LO finger group of fd_core on LOGN, and the TRIM0 leg of fd_trim on the TRIM1 track, both caught by LVS.
The kit's deck was seen to miss two wide-to-wide spacing cases, which is listed in signoff/pending.

## Running it

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
It also needs ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog, OpenROAD-flow-scripts under FLOW_HOME with Yosys and OpenROAD, Magic, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and KLayout's module, and make.

On a fresh machine `make test` installs pytest when it is missing, and .ci/run installs KLayout's Python module.

| command | what it does |
|---|---|
| `make conv` | conversion gain, IF frequency and power at tt (the main job) |
| `make layout` | draws every block of layout/fd_*.tcl into build/layout/BLOCK.gds |
| `make extracted` | the layouts, Magic's extraction of each through `signoff extract`, and the merged-finger netlists |
| `make test` | the layouts and their extraction, the unit tests, the own rule script on every drawn block, `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make signoff-BLOCK` | one drawn block alone: DRC, LVS, extraction and its own row at every corner |
| `make core` | the drawn core alone at one corner |
| `make crossings` | the block benches at the crossings, drawn blocks extracted, recorded in runs/crossings.txt |
| `make psrr_frequencies`, `make psrr_shares`, `make psrr_sensitivity` | the recorded supply rejection runs |
| `make BENCH CORNER=slow_cold` | one bench at one corner |
| `make iq`, `make iq_p1db`, `make iq_cmloop`, `make iq_startup` | one bench of the I/Q pair at one corner (`CORNER=`) |
| `make iq_signoff` | the I/Q pair's whole sign-off, as `make test` runs it, recorded with every sample's figures in runs/field_doubler_iq_signoff.txt (13 min 45 s on 8 cores) |
| `make iq_window`, `make iq_lo_inductor` | the pair's recorded runs with a later window and with the Q LO inductors at plus and minus 1% |
| `make model`, `make ctrl_tb`, `make ctrl_flow` | the model bench, the controller's testbench and its OpenROAD flow |
| `make plots` | the datasheet's curves from the recorded runs and the layout pictures (installs matplotlib when missing) |
| `make runs` | the recorded one-off runs in runs/ |

Open items, unmet rows and parts not built yet are listed in signoff/pending, which `make test` prints whole.
