# field-doubler

field-doubler is a current-reuse even-harmonic downconversion mixer IP on IHP SG13G2 with sg13_lv devices at 1.2 V.
It mixes a 905 MHz RF input against the second harmonic of a 450 MHz LO and delivers a 5 MHz differential IF into a 2 kohm and 2 pF load.
A parallel NMOS LO pair in weak inversion draws current pulses at 2f_LO, so the LO fundamental cancels at its common node.
An RF NMOS pair on that node converts, and an RF PMOS pair above it reuses the same current.
A DC test mode lets a production tester with DC instruments predict the conversion gain.

## Block diagram

```
 RFP/RFN --fd_match--+-- RFGP/RFGN --+=[ RF NMOS pair ]=+-- IFMP/IFMN --fd_ifbuf-- IFP/IFN
                     fd_input        +=[ Ccp -- RF PMOS pair (self-biased from TAP) ]
 LOP/LON --fd_match--+-- LOGP/LOGN ----=[ LO NMOS pair (drains at COM) ]
                     fd_input
 IBIAS -- fd_bias -- VBLO VBRN VBUF VSINK VTR      XCM -- fd_trim -- TAP
 TEST_EN and test controls -- fd_testsw -- ATBP/ATBN, BIAS_OFF

 [ ] fd_core, drawn in layout/fd_core.tcl and extracted; every other block is schematic
```

| block | file | contents |
|---|---|---|
| fd_match | cells/fd_match.spice | one L-match leg, series inductor with its Q 8 loss, MIM shunt |
| fd_input | cells/fd_input.spice | rppd gate bias behind a BIAS_OFF switch, rppd and MIM termination |
| fd_core | cells/fd_core.spice, layout/fd_core.tcl | LO pair, RF NMOS and PMOS pairs, self-bias, rppd loads, IF node capacitors, drawn in common centroid |
| fd_trim | cells/fd_trim.spice | shift resistor and 10 uA bleed legs switched by TRIM0 and TRIM1 |
| fd_ifbuf | cells/fd_ifbuf.spice | AC-coupled NMOS source followers |
| fd_bias | cells/fd_bias.spice | threshold-referred VBLO, replica VBRN, buffer and trim references |
| fd_testsw | cells/fd_testsw.spice | TEST_EN gating and T-switch taps onto the test bus |
| field_doubler | cells/field_doubler.spice | the top, with estimated wire loads |

## Results

All figures are from one `make test` in a clean clone with the cells, layout script and benches of commit d033498 (the CI run below), with fd_core drawn and extracted (capacitance only) and every other block as its schematic with estimated wire loads.
The benches of signoff/field_doubler.toml simulate the extracted core with its parallel fingers merged (build/layout/fd_core_merged.spice), which keeps every capacitor of Magic's extraction.
Corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).
Mismatch rows take the worst of 12 fixed-seed samples.

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| conversion gain, RF available voltage to IF at the load (dB) | conv | at least 4 | 12.3 | 14.5 | 10.0 |
| IF tone frequency (MHz) | conv | 4.9 to 5.1 | 4.998 | 4.999 | 4.995 |
| power with 0 dBm LO, IBIAS included (mW) | conv | at most 2.6 | 1.62 | 1.41 | 1.83 |
| stack current with the LO on (mA) | conv | none | 0.509 | 0.517 | 0.506 |
| input 1 dB compression (dBm) | p1db | at least -18 | -14.7 | -15.9 | -14.4 |
| largest gate voltage across a core device (V) | p1db | at most 1.2 | 0.81 | 0.90 | 0.73 |
| least PMOS source-drain voltage at -14 dBm (V), project row | p1db | at least 0.12 | 0.163 | 0.157 | 0.159 |
| supply rejection, worst of 12 samples (dB) | psrr | at least 30 | 37.7 | 32.5 | 38.5 |
| 2f_LO power into the RF source, worst of 12 samples (dBm) | leak | at most -35 | -49.6 | | |
| CM loop phase margin, least of LO rest and crest (deg) | cmloop | at least 45 | 78.1 | 77.4 | 91.0 |
| start-up settling after VDD at 90% (us) | startup | at most 5 | 1.59 | 2.37 | 0.99 |
| DC test prediction error, controller in d_cosim (dB) | prodtest | at most 1.5 | 0.035 | 0.578 | 0.357 |
| DSB noise figure, estimate from .noise (dB) | noise | stretch, at most 14 | 18.6 | 17.6 | 19.8 |
| drawn core alone, IF tone frequency (MHz), fd_core.toml | core | 4.9 to 5.1 | 4.989 | 4.995 | 4.985 |

The noise figure is an estimate from time-invariant .noise runs at six LO states, not a periodic noise analysis, and it misses its stretch row.
The figures of the model and the controller are from the same CI run of commit d033498.

| figure | bench | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| model against transistor conversion gain (dB) | model | at most 1 | 0.18 | 0.03 | 0.13 | model, parameters from blocks with the extracted core |
| two-tone input intercept of the model (dBm) | model | stretch, at least -6 | -2.5 | -3.5 | 0.3 | model |
| controller testbench failures | ctrl_tb | 0 | 0 | | | RTL and model in Icarus |
| controller outputs unknown after reset | ctrl_tb | 0 | 0 | | | RTL in Icarus |
| worst setup and hold slack at slow and fast, 5% derate (ns) | ctrl_flow | at least 0 | 13.15 and 0.12 | | | routed netlist, OpenROAD |
| detailed-route violations | ctrl_flow | 0 | 0 | | | routed netlist, OpenROAD |

The transistor two-tone intercept at tt is -2.4 dBm (runs/two_tone_tt.txt, extracted core).
The datasheet is doc/datasheet.md.
signoff prints its rows as met "on the schematic" because every block but fd_core is schematic; fd_core is the merged extracted netlist, which netgen matched to cells/fd_core.spice in the same run.
The whole CI run of commit d033498 took 30 minutes 41 s on 8 cores (`env HOME= CI=true bash .ci/run` in a clean clone), against the 30 minutes that CI aims at: the spec check of field_doubler.toml took 1552 s and its faults 184 s.
The run of commit 5e42f11 before it took 38 minutes. Since then psrr runs at reltol 1e-3 and startup at 3e-4, in place of 1e-4; every supply rejection sample under 50 dB moved by at most 0.08 dB (one at 59.8 dB by 0.49 dB), and every other figure of the two runs is the same (doc/notes/ci-time-tolerance.rst).
One conv run at tt took 75 s on the schematic core, 133 s on Magic's extraction and 93 s on the merged netlist (runs/extracted_timing.txt).
Supply rejection fell from 36.6 dB to 32.5 dB at slow_cold between the last schematic run and this one, and is the row with the least margin. The change brought both the larger bias generator and the extracted core, and their shares have not been separated yet.

The recorded one-off runs are in runs/. The first four were made on the first cut, before the LO pair went to 8 fingers and the bias generator was scaled for start-up:
- threshold against length at ss and -40 C;
- the trim-code sweep at tt with both code ends at slow_cold and fast_hot, and the bleed of each code at slow_cold and at fast_hot with 1.08 V;
- the LO level sweep of plus and minus 0.5 dB for the production-test formula;
- the block benches at the crossings of the specification's ranges (`make crossings`, schematic), where every row holds;
- the production-test prediction error on 12 mismatch samples at tt (`make prodtest_mismatch`, schematic), 0.40 dB at worst, cases on which the fixed constant k_db was not set;
- the run time of one bench on the schematic, on Magic's extraction and on the merged-finger extraction.

## Layout

![fd_core layout](doc/fd_core_layout.png)

fd_core is drawn by layout/fd_core.tcl from the kit's Magic device generators, in 184.6 um by 75 um (fd_core.area_um2 = 13845 from `signoff run signoff/fd_core.toml`).
The transistors sit in one strip on the axis of symmetry, and the MIM capacitors stand in mirrored pairs on either side.

| pair | pattern |
|---|---|
| LO pair, 8 fingers of 1.75 um each | D ABBA ABBA D, in its own p-tap ring |
| RF NMOS pair, 12 fingers of 2.5 um each | D ABBA ABBA ABBA D, in its own p-tap ring |
| RF PMOS pair, 12 fingers of 4 um each | D ABBA ABBA ABBA D, in one n-well with its own n-tap ring |
| loads and self-bias resistors | two series segments each, D ABBA D |
| IF, feed-forward and coupling MIMs | mirrored pairs, top plate first as written in cells/fd_core.spice |

COM is one Metal4 strap on the axis between the two NMOS pairs.
Every port and the probed inner nets COM, PGP and PGN are labelled on metal in the top cell.
In the CI run, `signoff run signoff/fd_core.toml` shows no DRC error in the kit's deck and an LVS match, and `make rules` (layout/check_rules.py, which measures LU.b and the wide-metal spacing rules on the GDS) finds the farthest N+ 2.73 um from a substrate tie and no wide-metal spacing violated.
The kit's deck was seen to miss two wide-to-wide spacing cases, which is listed in signoff/pending.

## Running it

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
It also needs ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog, OpenROAD-flow-scripts under FLOW_HOME with Yosys and OpenROAD, Magic, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and KLayout's module, and make.

On a fresh machine `make test` installs pytest when it is missing, and .ci/run installs KLayout's Python module.

| command | what it does |
|---|---|
| `make conv` | conversion gain, IF frequency and power at tt (the main job) |
| `make layout` | draws fd_core into build/layout/fd_core.gds |
| `make extracted` | the layout, Magic's extraction through `signoff extract`, and the merged-finger netlist |
| `make test` | the layout and its extraction, the unit tests, the own rule script on fd_core, `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make core` | the drawn core alone at one corner |
| `make crossings` | the block benches at the crossings, recorded in runs/crossings.txt |
| `make BENCH CORNER=slow_cold` | one bench at one corner |
| `make model`, `make ctrl_tb`, `make ctrl_flow` | the model bench, the controller's testbench and its OpenROAD flow |
| `make plots` | the datasheet's curves from the recorded runs (installs matplotlib when missing) |
| `make runs` | the recorded one-off runs in runs/ |

Open items, unmet rows and parts not built yet are listed in signoff/pending, which `make test` prints whole.
