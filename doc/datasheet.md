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
 RFP/RFN --fd_match--+-- RFGP/RFGN --+=[ RF NMOS pair ]=+-- IFMP/IFMN --[fd_ifbuf]-- IFP/IFN
                [fd_input_rf]        +=[ Ccp -- RF PMOS pair (self-biased from TAP) ]
 LOP/LON --fd_match--+-- LOGP/LOGN ----=[ LO NMOS pair (drains at COM) ]
                [fd_input_lo]
 IBIAS -- [fd_bias] -- VBLO VBRN VBUF VSINK VTR      XCM -- [fd_trim] -- TAP
                       (VBUFQ, the I/Q pair's second buffer reference, tied to VBUF)
 TEST_EN -- [fd_testsw] -- ATBP/ATBN, BIAS_OFF  <-- SNS_LO SNS_RF BIAS_OFF_IN RD_IF <-- fd_test_ctrl <-- SEN SDI, test clock

 [ ] drawn and extracted: fd_core (the stack in the middle) and every block in brackets; the matches are lumped models
```
## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the MCU's digital core |
| RFP, RFN | in | RF port, 50 ohm a leg, AC-coupled by 20 pF on each pin |
| LOP, LON | in | LO port, 50 ohm a leg, 0 dBm differential, AC-coupled by 20 pF on each pin |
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
| RF | 905 MHz, 50 ohm a leg, AC-coupled by 20 pF on each pin |
| LO | 450 MHz, 0 dBm differential (-3 to +3 dBm), 50 ohm a leg, AC-coupled by 20 pF on each pin |
| IF | 5 MHz into 2 kohm and 2 pF differential |
| reference | 10 uA into IBIAS |
| trim | code 01 at every corner, chosen at tt |

The RF and LO pins are DC-connected to the gates through the match inductors, and the core sets their level, so every source must be AC-coupled, by 20 pF on each pin.
Larger blocks slow start-up, and with 100 pF on each pin the start-up row fails at every corner (the startup bench's measure with 100 pF blocks, every block extracted inside the top, in runs that are not kept in runs/).
The inductors are lumped models with a Q of 8 and stay outside the drawn core.

## Figures

Every row of the specification is listed with its worst value at each corner (the worst of 12 fixed-seed mismatch samples where the row has samples), the least and greatest value over all runs, and its source.
The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).
Transistor figures come from every on-chip block drawn and extracted with its parallel fingers merged (fd_core, fd_input_rf, fd_input_lo, fd_trim, fd_ifbuf, fd_bias and fd_testsw), inside the schematic top with its estimated wire loads between the blocks and the lumped matches.
The tables after the first hold each drawn block's own row, from its block bench on the extracted block alone.
The startup and startup_output rows are timed after VDD at 90% on a 1 us ramp, with 20 pF source blocks and the 10 uA reference flowing before the ramp.

The tables are written by scripts/datasheet_table.py from the values of one run of `env HOME= CI=true bash .ci/run` on a clean clone of commit 3d5351a.
Its verdicts were SIGNOFF PASS for every block configuration and SIGNOFF OPEN for field_doubler.toml, open only for the project's supply_rejection_budget row, which misses at slow_cold and is listed in signoff/pending.
The commits after 3d5351a change no circuit, layout script or bench. A clean-clone CI run of commit dd5be03, which also signs off the I/Q pair's configuration, gave the same value for every row of every table here.

<!-- figures table, written by scripts/datasheet_table.py -->
| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| conversion_gain | conv | at least 4 | 11.33 | 13.64 | 8.939 | 8.939 | 13.64 | dB | extracted blocks, schematic top with wire loads |
| input_p1db | p1db | at least -18 | -14 | -15.1 | -14 | -15.1 | -14 | dBm | extracted blocks, schematic top with wire loads |
| supply_rejection | psrr | at least 30 | 39.16 | 34.25 | 40.07 | 34.25 | 69.61 | dB | extracted blocks, schematic top with wire loads |
| lo2_leakage | leak | at most -35 | -51.24 |  |  | -53.54 | -51.24 | dBm | extracted blocks, schematic top with wire loads |
| power | conv | at most 2.6 | 1.446 |  |  | 1.446 | 1.446 | mW | extracted blocks, schematic top with wire loads |
| port_gate_stress | p1db | at most 1.2 | 0.7867 | 0.8684 | 0.7052 | 0.7052 | 0.8684 | V | extracted blocks, schematic top with wire loads |
| function_tt | conv | at least 4.9, at most 5.1 | 4.997 |  |  | 4.997 | 4.997 | MHz | extracted blocks, schematic top with wire loads |
| function | conv | at least 4.9, at most 5.1 | 4.997 | 4.999 | 4.995 | 4.995 | 4.999 | MHz | extracted blocks, schematic top with wire loads |
| cm_stability | cmloop | at least 45 | 78.66 | 77.7 | 90.69 | 77.7 | 90.69 | deg | extracted blocks, schematic top with wire loads |
| startup | startup | at most 5 | 1.53 | 2.18 | 1.03 | 1.03 | 2.18 | us | extracted blocks, schematic top with wire loads |
| prodtest_accuracy | prodtest | at most 1.5 | 0.1841 | 0.6351 | 0.2369 | 0.1841 | 0.6351 | dB | extracted blocks, schematic top with wire loads |
| model_agreement | model | at most 1 | 0.1863 | 0.0746 | 0.0889 | 0.0746 | 0.1863 | dB | model, parameters from the extracted blocks |
| model_iip3 | model | at least -6 (stretch) | -2.836 | -4.037 | -0.002 | -4.037 | -0.002 | dBm | model, parameters from the extracted blocks |
| noise_figure | noise | at most 14 (stretch) | 19.1 | 18.11 | 20.36 | 18.11 | 20.36 | dB | extracted blocks, schematic top with wire loads |
| ctrl_bench | ctrl_tb | at most 0 | 0 |  |  | 0 | 0 |  | RTL and model in Icarus |
| ctrl_reset | ctrl_tb | at most 0 | 0 |  |  | 0 | 0 |  | RTL and model in Icarus |
| ctrl_setup_slack | ctrl_flow | at least 0 | 13.15 |  |  | 13.15 | 13.15 | ns | routed netlist, OpenROAD |
| ctrl_hold_slack | ctrl_flow | at least 0 | 0.1215 |  |  | 0.1215 | 0.1215 | ns | routed netlist, OpenROAD |
| ctrl_route | ctrl_flow | at most 0 | 0 |  |  | 0 | 0 |  | routed netlist, OpenROAD |
| trim_pmos_headroom | p1db | at least 0.12 | 0.1612 | 0.1543 | 0.1556 | 0.1543 | 0.1612 | V | extracted blocks, schematic top with wire loads |
| lo_range_gain_low | lo_range | at least 4 | 8.141 | 10.29 | 6.204 | 6.204 | 10.29 | dB | extracted blocks, schematic top with wire loads |
| lo_range_gain_high | lo_range | at least 4 | 12.55 | 14.36 | 10.25 | 10.25 | 14.36 | dB | extracted blocks, schematic top with wire loads |
| lo_range_gate_stress | lo_range | at most 1.2 | 0.967 | 1.053 | 0.8807 | 0.8807 | 1.053 | V | extracted blocks, schematic top with wire loads |
| startup_output | startup | at most 5 | 2.01 | 3.14 | 0.64 | 0.64 | 3.14 | us | extracted blocks, schematic top with wire loads |
| power_budget | conv | at most 1.45 | 1.446 |  |  | 1.446 | 1.446 | mW | extracted blocks, schematic top with wire loads |
| supply_rejection_budget | psrr | at least 36 | 39.16 | 34.25 | 40.07 | 34.25 | 69.61 | dB | extracted blocks, schematic top with wire loads |

| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| core_function | core | at least 4.9, at most 5.1 | 4.982 | 4.99 | 4.984 | 4.982 | 4.99 | MHz | extracted core alone |

| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| rf_termination | input_rf | at least 245, at most 350 | 297 | 322.7 | 271.4 | 271.4 | 322.7 | ohm | extracted block alone |

| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| lo_termination | input_lo | at least 210, at most 265 | 237 | 257.2 | 217.1 | 217.1 | 257.2 | ohm | extracted block alone |

| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| trim_shift | blk_trim | at least 0.11, at most 0.2 | 0.1508 | 0.1585 | 0.1417 | 0.1417 | 0.1585 | V | extracted block alone |

| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| ifbuf_gain | blk_ifbuf | at least -3.5 | -3.075 | -2.83 | -3.367 | -3.367 | -2.83 | dB | extracted block alone |

| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| lo_gate_drop | blk_bias_drop | at least 0.12, at most 0.22 | 0.1661 | 0.1798 | 0.1519 | 0.1519 | 0.1798 | V | extracted block alone |

| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| tap_read_error | blk_testsw | at most 1 | 0.8237 | 0.9142 | 0.8858 | 0.8237 | 0.9142 | mV | extracted block alone |
<!-- end of figures table -->

The noise figure is an estimate from time-invariant .noise runs at six LO states, averaged over the LO period, and not a periodic noise analysis, which ngspice does not have.
It misses its stretch row, and the four attempts to reach it are recorded in doc/notes/noise-pmos-flicker.rst.

The model bench printed its supply coupling beside the transistor figure: 43.8 dB of rejection on the model at tt (rms mismatch factor) against 39.2 dB for the worst of 12 transistor samples, and a 2f_LO leakage of -49.6 dBm on the model against -51.2 dBm for the worst transistor sample (both from the run of commit 3d5351a).

## Deviations from the block budgets

No row of the specification is missed by these, and they are kept here so that a later change does not lean on the budget.
The LO tap load and the VBLO figures are from earlier runs on the schematic, before the blocks were drawn.

- Each LO gate is loaded at 905 MHz by its test-bus tap, about 17 kohm at tt and 15.5 kohm at fast_hot, against a block budget of 20 kohm. The tap is kept at that value so that the LO gate read error stays under 1 mV (doc/notes/fd_testsw-read-error.rst).
- The IF buffer's own gain row holds at the three CI corners, but gives -3.56 dB against -3.5 dB at the crossing fast_hot_low_supply (ff, 1.08 V, 85 C), and the LOGP test tap reads 1.05 mV against 1 mV at fast_hot_slow_passives (runs/crossings.txt, doc/notes/crossings-drawn-blocks.rst). Both stand in signoff/pending.
- The supply rejection meets the specification's 30 dB at every corner but misses the 36 dB budget at slow_cold (34.2 dB at 2 MHz, 35.2 and 34.8 dB at 1 and 4 MHz), and at 4 MHz at fast_hot (34.1 dB, runs/psrr_frequencies.txt).
- VBLO follows the LO replica within about 20 mV over the corners (0.420 V at slow_cold against 0.44 V, 0.280 V at fast_hot against 0.26 V, blk_bias through signoff sim), because the rppd drop moves with the sheet resistance corner.

## Area and power

| block | size | area | source |
|---|---|---|---|
| fd_core | 184.6 um by 75.0 um | 13845 um2 | fd_core.toml |
| fd_bias | 148.8 um by 99.1 um | 14745 um2 | fd_bias.toml |
| fd_input_rf | 132.4 um by 61.2 um | 8103 um2 | fd_input_rf.toml |
| fd_input_lo | 132.4 um by 61.2 um | 8103 um2 | fd_input_lo.toml |
| fd_ifbuf | 121.8 um by 37.7 um | 4597 um2 | fd_ifbuf.toml |
| fd_testsw | 76.1 um by 40.1 um | 3053 um2 | fd_testsw.toml |
| fd_trim | 19.2 um by 51.2 um | 980 um2 | fd_trim.toml |
| all drawn blocks | | 53426 um2 | sum, before placement and the wires between blocks |

Areas are the signoff figures BLOCK.area_um2 of the run of commit 3d5351a. The lumped matches (four inductors and their shunt MIMs) are not drawn.

![Every drawn block](drawn_blocks.png)

| quantity | value | source |
|---|---|---|
| power at tt, 0 dBm LO, IBIAS included | 1.446 mW | conv, run of commit 3d5351a, extracted blocks |
| core stack with the LO on | 0.449 mA | conv, same run |
| IF followers, bias generators, trim bleed and IBIAS | 0.76 mA | 1.21 mA of supply current less the stack |

Of the remainder the two followers take 0.48 mA by design and the trim bleed about 30 uA with code 01 (the fd_trim bench), which leaves about 0.25 mA for the bias generators, scaled for start-up, with the second buffer reference leg that the I/Q pair uses, and IBIAS (a difference, not a separate run).

## LO range

Every row of the specification and the gate rating hold with the LO from -3 to +3 dBm.
The lo_range bench gives the conversion gain at both ends and the largest gate voltage of a core device at +3 dBm, at every corner (run of commit 3d5351a, extracted blocks):

| LO | tt | slow_cold | fast_hot |
|---|---|---|---|
| conversion gain at -3 dBm (dB) | 8.14 | 10.29 | 6.20 |
| conversion gain at +3 dBm (dB) | 12.55 | 14.36 | 10.25 |
| largest gate voltage at +3 dBm (V) | 0.97 | 1.05 | 0.88 |

Below -3 dBm the gain falls faster than 1 dB per dB of LO power (4.0 dB at -6 dBm), and above +3 dBm the LO gates near their 1.2 V rating: at +6 dBm they swing from -0.52 V to about 1.22 V at tt, past it (the LO gate mean and least level of runs/lo_power_tt.txt).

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
| MEASURE | BIAS_OFF, RD_IF | forces the LO pins at the sensed bias and at both peaks, forces the RF pins 10 mV either side of the sensed bias, +20 mV and then -20 mV differential, and reads the IF shift |

The tester forces the pins at the sensed biases before MEASURE and releases them only after IDLE.
TEST_EN low forces every control low, so the mixer starts in normal operation with no tester attached.

The formula is fixed for every part and corner:

- r_ratio = r / 4.91 kohm, the nominal gate bias resistance at tt.
- The LO peaks are forced at V_bias plus and minus 0.437 V times the square root of r_ratio, the LO amplitude at the gates for 0 dBm at tt.
- G0, G1 and G2 are the differential IF reading with the RF pins at +20 mV differential (each pin 10 mV from the sensed RF bias) less the reading at -20 mV, divided by 20 mV, with the LO at the bias and at its two peaks. G is twice the DC voltage gain, and the constant -0.89 dB holds for this G alone.
- curvature = (G1 + G2) / 2 - G0.
- predicted gain (dB) = -0.89 + 20 log10(curvature / 4) + 10 log10(r_ratio).

The constant -0.89 dB is centred on the errors at the three corners and is the same for every part.
It and the LO amplitude were set again, once, when the gate terminations were corrected for their rppd heads (doc/notes/fd_input-termination-heads.rst), because both carry the match.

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

## I/Q pair

fd_iq (cells/fd_iq.spice) is an I/Q downconverter from two field-doubler cores on one RF port.
Each core mixes with the second harmonic of its own LO, so LOQ driven 45 degrees after LOI at 450 MHz puts the Q channel 90 degrees ahead of I at the 5 MHz IF, and each degree of phase error between the LO sources is two degrees between the channels.
One fd_bias feeds both cores, one trim code sets both trim blocks, and each core has its own LO gate bias, IF buffer and test switch.
The pair's own floor plan is not drawn: its figures are from the drawn blocks extracted, with estimated wire loads between them for the two cores mirrored about the RF gate axis.

### Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | in | RF port, 50 ohm a leg, AC-coupled by 20 pF on each pin, into both cores |
| LOIP, LOIN | in | I core's LO port, 50 ohm a leg, 0 dBm differential, AC-coupled by 20 pF on each pin |
| LOQP, LOQN | in | Q core's LO port, as LOIP and LOIN, 45 degrees after LOI |
| IFIP, IFIN | out | I channel IF into 2 kohm and 2 pF differential |
| IFQP, IFQN | out | Q channel IF into 2 kohm and 2 pF differential |
| IBIAS | in | 10 uA reference current, one for the pair |
| TRIM0, TRIM1 | in | static trim code for both cores, code 01 |
| TEST_EN, SNS_LO, SNS_RF, BIAS_OFF_IN, RD_IF | in | test controls, as the single mixer's, to both test switches |
| ATBP, ATBN | inout | I core's analog test bus pair |
| ATBQP, ATBQN | inout | Q core's analog test bus pair |

### Operating conditions

| quantity | value |
|---|---|
| supply, temperature, RF, reference, trim | as the single mixer |
| LO | two 450 MHz sources of 0 dBm differential each, 50 ohm a leg, AC-coupled by 20 pF on each pin, LOQ 45 degrees after LOI |
| LO inductor matching | the two Q LO match inductors within 1% of the I ones |
| IF | 5 MHz into 2 kohm and 2 pF differential on each channel |

The RF match is recomputed for two cores on one gate node: each core's PMOS coupling branch (about 0.63 kohm at 905 MHz) sits beside the 293 ohm termination, so the gates present about 152 ohm, matched by 12.6 nH and 0.85 pF (single mixer 15.2 nH and 1.0 pF). While it was chosen, inductors from 11.5 to 13.7 nH and shunts from 0.7 to 1.0 pF moved both channels' gain by at most 0.05 dB on the schematic pair at tt, in runs that are not kept in runs/. The LO matches are the single mixer's, one for each core.

The LO inductors set the quadrature: the Q inductors 1% above or below the I ones move the IF phase by +1.10 or -1.10 degrees on the nominal tt pair (runs/iq_lo_inductor_tt.txt, extracted blocks), about half of the 2 degree row. Device mismatch leaves the rest (the quadrature_phase row is the worst of 12 samples with matched inductors).

### Figures

The rows are the project's own, with the limits of the plan's budget table for the pair, in signoff/field_doubler_iq.toml; signed_phase takes the 2 degree budget of quadrature_phase.
CI signs off that configuration with the single mixer's. The figures are from `make iq_signoff` (runs/field_doubler_iq_signoff.txt), a signoff run of that configuration made on the tree that became commit 3d5351a, which ended in SIGNOFF PASS with the planted fault of exchanged LO ports caught (signed phase -90.19 degrees).
Every block is drawn and extracted with merged fingers, inside the schematic pair top with its estimated wire loads and the lumped matches.
Mismatch rows are the worst of 12 fixed-seed samples at each corner; the signed phase is the nominal tt pair.
The startup row is timed as the single mixer's.
Compression is a lower bound of -14 dBm, the bench's highest level, wherever neither channel falls by 1 dB there (all but Q at slow_cold).
Power at tt is 2.50 mW on the nominal pair and 2.30 to 2.71 mW over the 12 samples, with 0.447 mA in each core's stack (runs/iq_window_tt.txt).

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

### Not built for the pair

The pair's own floor plan and its extraction, and its production test with its own constant and a prediction row at every corner and both passive crossings (the single mixer's formula over-predicts each core of the pair by about 1 dB, since its gate resistance is 152 ohm in place of 200), are not built, and signoff/pending lists them.

## Model

model/field_doubler.sv is a timed real-number model with a 10 ps step.
Its RF pair current is gm(x) v + gm3(x) v^3, where v is the differential RF gate voltage and x the LO gate offset, and gm and gm3 are even polynomials in x.
The IF node pair is a differential R in parallel with C, followed by the buffer gain.
It also gives the 2f_LO voltage on the RF source legs, the supply coupling, and the DC test transfer read on ATBP and ATBN.
Every parameter comes from block simulations at the corner (model bench), never from the end-to-end conversion gain.
The supply coupling is the common-mode transfer from VDD to the IF outputs times a common-to-differential factor, the rms over six fixed-seed draws of the kit's mismatch models, because the nominal mixer is symmetric.
