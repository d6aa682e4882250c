# field-doubler datasheet

field-doubler is a current-reuse even-harmonic downconversion mixer for IHP SG13G2 with sg13_lv devices at 1.2 V.
It converts a 905 MHz RF input against the second harmonic of a 450 MHz LO to a 5 MHz differential IF, and drives a 2 kohm and 2 pF differential load.

A parallel NMOS LO pair, biased in weak inversion with its drains joined at COM, draws current pulses at 2f_LO.
The LO fundamental cancels at COM, so the LO and its self-mixing stay out of the IF.
The RF NMOS pair on COM has its transconductance switched at 2f_LO and converts.
The RF PMOS pair above it carries the same current and is self-biased from the IF common mode, so the rppd loads carry only the trim bleed and can be large.
The IF leaves through AC-coupled NMOS source followers.
The LO gate bias follows a threshold replica of the LO device less a fixed rppd drop, which holds the LO-on current nearly constant over process and temperature.

A DC test mode lets a tester with DC instruments predict the conversion gain from the LO pair's curvature and the RF stage's transconductance, with one fixed formula.
A small SystemVerilog controller steps through the test states, and a timed real-number model stands for the mixer in chip-level simulation.

## Block diagram

```
 RFP/RFN --fd_match--+-- RFGP/RFGN --+=[ RF NMOS pair ]=+-- IFMP/IFMN --fd_ifbuf-- IFP/IFN
                     fd_input        +=[ Ccp -- RF PMOS pair (self-biased from TAP) ]
 LOP/LON --fd_match--+-- LOGP/LOGN ----=[ LO NMOS pair (drains at COM) ]
                     fd_input
 IBIAS -- fd_bias -- VBLO VBRN VBUF VSINK VTR      XCM -- fd_trim -- TAP
 TEST_EN -- fd_testsw -- ATBP/ATBN, BIAS_OFF  <-- SNS_LO SNS_RF BIAS_OFF_IN RD_IF <-- fd_test_ctrl <-- SEN SDI, test clock

 [ ] fd_core, drawn and extracted; the other blocks are schematic with estimated wire loads
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the MCU's digital core |
| RFP, RFN | in | RF port, 50 ohm a leg, AC-coupled source |
| LOP, LON | in | LO port, 50 ohm a leg, 0 dBm differential, AC-coupled source |
| IFP, IFN | out | IF output into 2 kohm and 2 pF differential |
| IBIAS | in | 10 uA reference current, sunk by the block |
| TRIM0, TRIM1 | in | static trim code, CMOS levels, code 01 (TRIM0 high) |
| TEST_EN | in | test enable with on-chip pull-down, low in normal operation |
| SNS_LO, SNS_RF, BIAS_OFF_IN, RD_IF | in | test controls from fd_test_ctrl, ignored while TEST_EN is low |
| ATBP, ATBN | inout | analog test bus pair |

The controller's own pins are the 20 ns test clock, an active-low asynchronous reset, SEN and SDI, and READY.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| RF | 905 MHz, 50 ohm a leg, AC-coupled |
| LO | 450 MHz, 0 dBm differential, 50 ohm a leg, AC-coupled |
| IF | 5 MHz into 2 kohm and 2 pF differential |
| reference | 10 uA into IBIAS |
| trim | code 01 at every corner, chosen at tt |

The RF and LO pins are DC-connected to the gates through the match inductors, and the core sets their level, so every source must be AC-coupled.
The inductors are lumped models with a Q of 8 and stay outside the drawn core.

## Figures

Every row of the specification is listed with its worst value at each corner (the worst of 12 fixed-seed mismatch samples where the row has samples), the least and greatest value over all runs, and its source.
The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).
Transistor figures come from the extracted core with its parallel fingers merged, inside the schematic of the other blocks.

The table is written by scripts/datasheet_table.py from the values of the CI run of commit d033498 (`env HOME= CI=true bash .ci/run` on a clean clone), which passed.

<!-- figures table, written by scripts/datasheet_table.py -->
| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| conversion_gain | conv | at least 4 | 12.34 | 14.5 | 10.03 | 10.03 | 14.5 | dB | extracted core, other blocks schematic |
| input_p1db | p1db | at least -18 | -14.65 | -15.87 | -14.42 | -15.87 | -14.42 | dBm | extracted core, other blocks schematic |
| supply_rejection | psrr | at least 30 | 37.67 | 32.52 | 38.47 | 32.52 | 64.34 | dB | extracted core, other blocks schematic |
| lo2_leakage | leak | at most -35 | -49.61 |  |  | -52.15 | -49.61 | dBm | extracted core, other blocks schematic |
| power | conv | at most 2.6 | 1.617 |  |  | 1.617 | 1.617 | mW | extracted core, other blocks schematic |
| port_gate_stress | p1db | at most 1.2 | 0.8142 | 0.8969 | 0.7305 | 0.7305 | 0.8969 | V | extracted core, other blocks schematic |
| function_tt | conv | at least 4.9, at most 5.1 | 4.998 |  |  | 4.998 | 4.998 | MHz | extracted core, other blocks schematic |
| function | conv | at least 4.9, at most 5.1 | 4.998 | 4.999 | 4.995 | 4.995 | 4.999 | MHz | extracted core, other blocks schematic |
| cm_stability | cmloop | at least 45 | 78.13 | 77.4 | 90.99 | 77.4 | 90.99 | deg | extracted core, other blocks schematic |
| startup | startup | at most 5 | 1.59 | 2.37 | 0.99 | 0.99 | 2.37 | us | extracted core, other blocks schematic |
| prodtest_accuracy | prodtest | at most 1.5 | 0.03467 | 0.5782 | 0.3569 | 0.03467 | 0.5782 | dB | extracted core, other blocks schematic |
| model_agreement | model | at most 1 | 0.1774 | 0.03 | 0.128 | 0.03 | 0.1774 | dB | model, parameters from blocks with the extracted core |
| model_iip3 | model | at least -6 (stretch) | -2.527 | -3.522 | 0.272 | -3.522 | 0.272 | dBm | model, parameters from blocks with the extracted core |
| noise_figure | noise | at most 14 (stretch) | 18.56 | 17.64 | 19.79 | 17.64 | 19.79 | dB | extracted core, other blocks schematic |
| ctrl_bench | ctrl_tb | at most 0 | 0 |  |  | 0 | 0 |  | RTL and model in Icarus |
| ctrl_reset | ctrl_tb | at most 0 | 0 |  |  | 0 | 0 |  | RTL and model in Icarus |
| ctrl_setup_slack | ctrl_flow | at least 0 | 13.15 |  |  | 13.15 | 13.15 | ns | routed netlist, OpenROAD |
| ctrl_hold_slack | ctrl_flow | at least 0 | 0.1215 |  |  | 0.1215 | 0.1215 | ns | routed netlist, OpenROAD |
| ctrl_route | ctrl_flow | at most 0 | 0 |  |  | 0 | 0 |  | routed netlist, OpenROAD |
| trim_pmos_headroom | p1db | at least 0.12 | 0.1628 | 0.1566 | 0.1585 | 0.1566 | 0.1628 | V | extracted core, other blocks schematic |

| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| core_function | core | at least 4.9, at most 5.1 | 4.989 | 4.995 | 4.985 | 4.985 | 4.995 | MHz | extracted core alone |
<!-- end of figures table -->

The noise figure is an estimate from time-invariant .noise runs at six LO states, averaged over the LO period, and not a periodic noise analysis, which ngspice does not have.
It misses its stretch row, and the two attempts to reach it are recorded in doc/notes/noise-pmos-flicker.rst.

The model bench printed its supply coupling beside the transistor figure: 41.8 dB of rejection on the model at tt (rms mismatch factor) against 37.7 dB for the worst of 12 transistor samples, and a 2f_LO leakage of -47.9 dBm on the model against -49.6 dBm for the worst transistor sample (model bench at tt through `signoff sim`, runs/model_tt.txt; transistor figures from the CI run of commit d033498).

## Deviations from the block budgets

No row of the specification is missed by these, and they are kept here so that a later change does not lean on the budget.

- Each LO gate is loaded at 905 MHz by its test-bus tap, about 17 kohm at tt and 15.5 kohm at fast_hot, against a block budget of 20 kohm. The tap is kept at that value so that the LO gate read error stays under 1 mV (doc/notes/fd_testsw-read-error.rst).
- VBLO follows the LO replica within about 20 mV over the corners (0.420 V at slow_cold against 0.44 V, 0.280 V at fast_hot against 0.26 V, blk_bias through signoff sim), because the rppd drop moves with the sheet resistance corner.

## Area and power

| quantity | value | source |
|---|---|---|
| drawn core | 184.6 um by 75 um, 13845 um2 | fd_core.toml, CI run of commit d033498 |
| power at tt, 0 dBm LO, IBIAS included | 1.62 mW | conv, CI run of commit d033498, extracted core |
| core stack with the LO on | 0.509 mA | conv, same run |
| IF followers, bias generators, trim bleed and IBIAS | 0.84 mA | 1.35 mA of supply current less the stack |

The design split of the remainder is 0.6 mA for the two followers, about 0.3 mA for the bias generators (scaled for start-up) and 20 uA of trim bleed with code 01 (cell comments, not a separate run).

## Curves

![Compression at tt](compression_tt.png)

Conversion gain and IF output against RF input power at tt. The curves are from the real-number model (runs/model_sweeps_tt.txt), and the points and the 1 dB line are from the extracted p1db bench (runs/p1db_tt.txt).

![Two tones at tt](two_tone_tt.png)

Two tones at 905 and 906 MHz. The curves are from the model, and the points at -30 dBm a tone are from the extracted transistors (runs/two_tone_tt.txt).

![Conversion gain against LO power](lo_power_tt.png)

Conversion gain against LO power from -6 to +6 dBm at tt, from the extracted conv bench (runs/lo_power_tt.txt).

![fd_core layout](fd_core_layout.png)

## Production test

In test mode the tester forces the RF and LO pins with DC instruments and reads the mixer's IF nodes on ATBP and ATBN.
fd_test_ctrl applies each state with every switch open for 4 clock cycles before the new state's switches close, and raises READY once the settle count of the command has run out.

| state | controls | what the tester does |
|---|---|---|
| IDLE | none | normal operation |
| SENSE_LO | SNS_LO | reads the LO gate bias with the LO pins floating, then forces LOP alone 100 mV below it with LON released, and takes r = (V_ATBN - V_LOP) / I_LOP |
| SENSE_RF | SNS_RF | reads the RF gate bias with the RF pins floating |
| MEASURE | BIAS_OFF, RD_IF | forces the LO pins at the sensed bias and at both peaks, steps the RF pins by 20 mV differential both ways, and reads the IF shift |

The tester forces the pins at the sensed biases before MEASURE and releases them only after IDLE.
TEST_EN low forces every control low, so the mixer starts in normal operation with no tester attached.

The formula is fixed for every part and corner:

- r_ratio = r / 4.91 kohm, the nominal gate bias resistance at tt.
- The LO peaks are forced at V_bias plus and minus 0.473 V times the square root of r_ratio.
- G0, G1 and G2 are the differential IF shifts over the 20 mV RF step with the LO at the bias and at its two peaks.
- curvature = (G1 + G2) / 2 - G0.
- predicted gain (dB) = -0.09 + 20 log10(curvature / 4) + 10 log10(r_ratio).

The constant -0.09 dB was set once on the schematic corners and is never refit.

### Controller command

A command is 16 bits on SDI, sampled on the rising clock edge while SEN is high, first bit first.
The frame is taken at the first rising edge that samples SEN low.

| bits | field |
|---|---|
| 15 to 12 | sync, 1010 |
| 11 to 10 | state: 00 IDLE, 01 SENSE_LO, 10 SENSE_RF, 11 MEASURE |
| 9 to 0 | settle count in clock cycles |

A frame of another length or with a wrong sync returns the controller to IDLE, through the same all-off gap.
The reset is asynchronous and active low, and its release is synchronised to the clock.

## Model

model/field_doubler.sv is a timed real-number model with a 10 ps step.
Its RF pair current is gm(x) v + gm3(x) v^3, where v is the differential RF gate voltage and x the LO gate offset, and gm and gm3 are even polynomials in x.
The IF node pair is a differential R in parallel with C, followed by the buffer gain.
It also gives the 2f_LO voltage on the RF source legs, the supply coupling, and the DC test transfer read on ATBP and ATBN.
Every parameter comes from block simulations at the corner (model bench), never from the end-to-end conversion gain.
The supply coupling is the common-mode transfer from VDD to the IF outputs times a common-to-differential factor, the rms over six fixed-seed draws of the kit's mismatch models, because the nominal mixer is symmetric.
