# field-doubler

field-doubler is a current-reuse even-harmonic downconversion mixer IP on IHP SG13G2 with sg13_lv devices at 1.2 V.
It mixes a 905 MHz RF input against the second harmonic of a 450 MHz LO and delivers a 5 MHz differential IF into a 2 kohm and 2 pF load.
A parallel NMOS LO pair in weak inversion draws current pulses at 2f_LO, so the LO fundamental cancels at its common node.
An RF NMOS pair on that node converts, and an RF PMOS pair above it reuses the same current.
A DC test mode lets a production tester with DC instruments predict the conversion gain.

## Block diagram

```
 RFP/RFN --fd_match--+-- RFGP/RFGN --+-- RF NMOS pair --+-- IFMP/IFMN --fd_ifbuf-- IFP/IFN
                     fd_input        +-- Ccp -- RF PMOS pair (self-biased from TAP)
 LOP/LON --fd_match--+-- LOGP/LOGN ---- LO NMOS pair (drains at COM)
                     fd_input
 IBIAS -- fd_bias -- VBLO VBRN VBUF VSINK VTR      XCM -- fd_trim -- TAP
 TEST_EN and test controls -- fd_testsw -- ATBP/ATBN, BIAS_OFF
```

| block | file | contents |
|---|---|---|
| fd_match | cells/fd_match.spice | one L-match leg, series inductor with its Q 8 loss, MIM shunt |
| fd_input | cells/fd_input.spice | rppd gate bias behind a BIAS_OFF switch, rppd and MIM termination |
| fd_core | cells/fd_core.spice | LO pair, RF NMOS and PMOS pairs, self-bias, rppd loads, IF node capacitors |
| fd_trim | cells/fd_trim.spice | shift resistor and 10 uA bleed legs switched by TRIM0 and TRIM1 |
| fd_ifbuf | cells/fd_ifbuf.spice | AC-coupled NMOS source followers |
| fd_bias | cells/fd_bias.spice | threshold-referred VBLO, replica VBRN, buffer and trim references |
| fd_testsw | cells/fd_testsw.spice | TEST_EN gating and T-switch taps onto the test bus |
| field_doubler | cells/field_doubler.spice | the top, with estimated wire loads |

## Results

RESULTS_TABLE

## Running it

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
It also needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Python 3 and make.

| command | what it does |
|---|---|
| `make conv` | conversion gain, IF frequency and power at tt (the main job) |
| `make test` | the measurement tests, `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make BENCH CORNER=slow_cold` | one bench at one corner |
| `make runs` | the recorded one-off runs in runs/ |

Open items, unmet rows and parts not built yet are listed in signoff/pending, which `make test` prints whole.
