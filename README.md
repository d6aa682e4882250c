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

All figures are from the schematic (every block as transistors, estimated wire loads, no layout yet), from one `signoff run signoff/field_doubler.toml` in a clean clone, with the cells and benches of this commit.
Corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).
Mismatch rows take the worst of 12 fixed-seed samples.

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| conversion gain, RF available voltage to IF at the load (dB) | conv | at least 4 | 12.2 | 14.4 | 9.9 |
| IF tone frequency (MHz) | conv | 4.9 to 5.1 | 4.997 | 4.999 | 4.995 |
| power with 0 dBm LO, IBIAS included (mW) | conv | at most 2.6 | 1.41 | 1.23 | 1.59 |
| stack current with the LO on (mA) | conv | none | 0.516 | 0.526 | 0.510 |
| input 1 dB compression (dBm) | p1db | at least -18 | -14.4 | -15.7 | -14.1 |
| largest gate voltage across a core device (V) | p1db | at most 1.2 | 0.81 | 0.90 | 0.73 |
| least PMOS source-drain voltage at -14 dBm (V), project row | p1db | at least 0.12 | 0.167 | 0.161 | 0.162 |
| supply rejection, worst of 12 samples (dB) | psrr | at least 30 | 40.2 | 36.6 | 43.1 |
| 2f_LO power into the RF source, worst of 12 samples (dBm) | leak | at most -35 | -48.5 | | |
| CM loop phase margin, least of LO rest and crest (deg) | cmloop | at least 45 | 78.8 | 78.0 | 91.0 |
| start-up settling after VDD at 90% (us) | startup | at most 5 | 3.71 | 4.63 | 2.94 |
| DC test prediction error (dB) | prodtest | at most 1.5 | 0.07 | 0.50 | 0.49 |
| DSB noise figure, estimate from .noise (dB) | noise | stretch, at most 14 | 18.6 | 17.7 | 19.9 |

The noise figure is an estimate from time-invariant .noise runs at six LO states, not a periodic noise analysis, and it misses its stretch row.
The real-number model, the test controller and the drawn core are not built yet, so their rows are open (see signoff/pending).
The whole sign-off run took 21 minutes on 8 cores, and the first conv run at tt took 16 s.

The recorded one-off runs are in runs/: threshold against length at ss and -40 C, the trim-code sweep at tt with both code ends at slow_cold and fast_hot, the bleed of each trim code at slow_cold and at fast_hot with 1.08 V, and the LO level sweep of plus and minus 0.5 dB for the production-test formula.

## Running it

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
It also needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Python 3 and make.

On a fresh machine `make conv` and `make test` need nothing else, because `make test` installs pytest when it is missing.

| command | what it does |
|---|---|
| `make conv` | conversion gain, IF frequency and power at tt (the main job) |
| `make test` | the measurement tests, `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make BENCH CORNER=slow_cold` | one bench at one corner |
| `make runs` | the recorded one-off runs in runs/ |

Open items, unmet rows and parts not built yet are listed in signoff/pending, which `make test` prints whole.
