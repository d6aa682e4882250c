Design review
=============

The plan was reviewed against the specification by reading and hand calculation.
Each finding below was worked through a concrete case.
The table keeps the failing case, its severity, the fix now in the design, and the bench or run that covers it.
Cases R1 to R13 come from the first review of the plan, S1 from the second, and R14 to R18 from a review of the landed schematic before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS source-gate near 0.69 V at slow_cold leaves the IF nodes near 0.39 V and the RF NMOS in triode at the LO peaks.
     - risks gain, P1dB, test
     - PMOS gates biased from TAP below XCM, so the trim bleed lifts the IF nodes by a designed shift.
     - p1db at slow_cold prints the PMOS source-gate voltage, IF node level and least RF NMOS drain-source voltage.
   * - R2
     - An off bypass switch on a pin node that swings 0.4 V below VSS turns on and pumps the LO bias.
     - risks gain, power, test
     - Gates DC-connected to the pins through the match inductors, sources AC-coupled, the only bias switch at the quiet bias end.
     - conv prints the LO gate mean with the LO off and on and its least level.
   * - R3
     - The PMOS self-bias is a two-pole CM loop with about 24 degrees of margin.
     - risks start-up, rejection
     - 0.6 kohm self-bias with 1 pF coupling, and 1 pF from each IF node to TAP that bypasses the load and shift resistors.
     - cmloop at every corner, at LO rest and crest.
   * - R4
     - The 2f_LO leakage is common mode, and a row on the differential part alone would pass a design at -34 dBm.
     - risks lo2_leakage
     - The row sums the 900 MHz power of both source legs, and the RF NMOS is kept at the shortest length.
     - leak at tt with 12 seeds prints the sum, the common-mode part and the differential part.
   * - R5
     - The PMOS pair does not convert, and bare IF nodes carry about 0.43 V of 2f_LO ripple.
     - risks gain, P1dB
     - The gain budget counts the NMOS pair alone, and each IF node has 2.6 pF to VSS.
     - conv prints the 900 MHz common-mode ripple of the IF nodes. The trim sweep is recorded in runs/.
   * - R6
     - A quiescent-current mirror lets the LO-on stack current move by a factor of four from fast_hot to slow_cold.
     - blocks gain at fast_hot
     - VBLO is a threshold replica of the LO device less a fixed rppd drop.
     - conv prints the stack current at every corner.
   * - R7
     - rppd terminations 9.6% low at fast_hot cost about 1 dB of gain that a DC test cannot see.
     - risks test accuracy
     - BIAS_OFF separate from the IF read, the rppd bias resistance measured through the pin current, the formula scaled by it.
     - prodtest at every corner.
   * - R8
     - With no tester, random controller flops could cut the gate bias at power-up.
     - blocks normal operation
     - TEST_EN with an on-chip pull-down gates every control in fd_testsw.
     - startup with every control high and TEST_EN low.
   * - R9
     - Trim switches with their source near 0.5 V stay off at slow_cold.
     - minor
     - Every switch sits at the VSS end of its segment.
     - runs/trim_bleed.txt at slow_cold and at fast_hot with 1.08 V.
   * - R10
     - A 40 kohm PMOS self-bias resistor alone costs about three times the noise allowance.
     - risks the noise stretch row
     - 0.6 kohm self-bias, and large bias resistors only behind large capacitors.
     - noise prints each device's share of the IF-band noise at every corner.
   * - R11
     - A fixed 0.55 V from RF gate to COM leaves the RF NMOS 37 to 50 mV of overdrive at slow_cold.
     - blocks P1dB at slow_cold
     - VBRN from a replica of the RF NMOS at its peak current density stacked on an rppd drop.
     - p1db at slow_cold, and runs/vth_length_ss_cold.txt.
   * - R12
     - The trim bleed raises the IF common mode, so the plan checked the wrong end of the code.
     - minor
     - Both ends of the code are run at slow_cold.
     - runs/trim_sweep.txt.
   * - R13
     - A 200 ns supply window holds 0.4 of a 2 MHz period, and the bench set risked the CI time.
     - minor
     - A 500 ns window, three p1db levels with interpolation, transients from the operating point.
     - the time of the whole sign-off run, recorded in the README.
   * - S1
     - With R_tune returned to VSS the trim multiplies TAP, so XCM reaches 1.16 V at fast_hot and the PMOS pair has 0.16 V left. The case held for the plan by analysis, and the circuit was built with the fix from the start.
     - risks P1dB and the test at fast_hot
     - The bleed is sunk by 10 uA legs, each a copy of a degenerated reference in fd_bias (VTR) with its R_tune segment and its switch at VSS, so the shift is R_shift times a reference current.
     - the project row trim_pmos_headroom (p1db, least PMOS source-drain voltage at -14 dBm, every corner), conv printing the IF common mode, runs/trim_bleed.txt with the bleed of each code, and runs/trim_sweep.txt with both code ends at slow_cold and fast_hot.
   * - R14
     - The coupling caps were written RF gate first, so the drawn bottom plate and the schematic disagree, LVS fails, and the extracted netlist names inner nets only from labels, so benches that probe COM, PGP and PGN stop with an ngspice error.
     - blocks every probed row
     - Every MIM is written top plate first as drawn (XCCP PGP RFGP, bottom plate on the low-impedance RF gate), and COM, PGP, PGN and every port are labelled on metal in the top cell of the core.
     - LVS in fd_core.toml, and the planted layout fault caught by LVS.
   * - R15
     - Forcing both LO pins 100 mV off the sensed bias reads about 24 kohm of bias line instead of the rppd, which raises the prediction by about 7 dB and drives LOP to 1.40 V.
     - risks test accuracy and the gate rating
     - The procedure forces LOP alone with LON released and takes r = (V_ATBN - V_LOP) / I_LOP. The prodtest bench already does so.
     - prodtest at every corner. The controller's bench and the model's test-mode transfer come with those parts and are not built yet.
   * - R16
     - One device per extracted finger raises the cost of every bench by about 1.6 times, so the sign-off run may pass 30 minutes.
     - risks the CI time
     - One extracted conv run was timed before the bench set was fixed, and cost is cut without easing any figure.
     - the extracted conv time and the CI time, recorded in the README.
   * - R17
     - The nominal mixer is exactly symmetric, so a supply coupling taken from a nominal block run is zero.
     - minor
     - The model will take the common-mode transfer from VDD and a common-to-differential factor from the kit's mismatch.
     - the model bench, which is not built yet.
   * - R18
     - Seven LO fingers cannot be placed in common centroid, so the pair whose balance cancels f_LO at COM would have centroids a finger apart.
     - minor
     - Every matched pair has an even finger count (the LO pair is 8 fingers of 1.75 um), and the layout script states each pattern.
     - LVS sizes in fd_core.toml and the layout picture.

Two changes to the plan came out of this work.
fd_trim has one more port (VTR), for S1.
fd_core brings its PMOS self-bias node out as PB, tied to TAP at the top, so that the cmloop bench can open the loop there.

Review of the plan beyond the specification
-------------------------------------------

The plan's section on margins, drawn blocks and an I/Q pair was reviewed the same way, against the landed circuit and its recorded runs.
R19 to R23 concern the I/Q pair, cells/fd_iq.spice, whose rows are in signoff/field_doubler_iq.toml, which CI signs off with the other configurations; `make iq_signoff` keeps that sign-off with every sample's figures (runs/field_doubler_iq_signoff.txt).
M1 to M4 are the margin cases found on the landed single mixer, and D1 a case of its datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Each IF buffer input is a high-pass of about 0.4 us, so a window read by one-period integrals carries a decaying start-up term whose size depends on each channel's start phase. Between the I and Q channels it can reach 2.7 degrees or 0.39 dB, which alone caps image rejection near 33 dB.
     - risks the pair's phase and image rejection rows
     - Each channel's window is read by a least-squares fit of the two IF quadratures with an offset, a ramp and a quadratic term.
     - benches/measure.py's fit_tone with its known-answer test in tests/test_measure.py (two tones 90 degrees apart through 0.41 us from rest at five start phases, read within 0.05 degree and 0.01 dB); runs/iq_window_tt.txt, where a 1.6 to 2.4 us window on the nominal tt pair reads the phase 0.09 degree and the gains 0.05 dB above the 400 to 600 ns window of the bench; and the planted fault of exchanged LO ports, caught by the signed_phase row in the recorded sign-off.
   * - R20
     - At the first plan's limits, 1.0 dB of gain imbalance and 2 degrees give 24.4 dB of image rejection, under the 25 dB row. The two lumped LO inductors are identical in every mismatch run, and a 1% difference alone gives 1.1 to 1.3 degrees.
     - risks the image rejection row
     - The image rejection is budgeted as one error vector of at most 11.9%, the rows are 0.7 dB and 2 degrees, image rejection is computed per sample, and the datasheet states the LO inductor matching.
     - the iq bench, which prints image rejection from each sample's own gain ratio and phase, and runs/iq_lo_inductor_tt.txt (`make iq_lo_inductor`): the Q LO inductors at plus and minus 1% move the phase by +1.10 and -1.10 degrees, so the datasheet asks for the Q inductors within 1% of the I ones.
   * - R21
     - One VBUF source for four 0.2 Mohm gate resistors makes the pair's buffer gates settle a third slower, past the 5 us row at slow_cold. VBLO carries twice the single mixer's capacitance from the same current.
     - risks the pair's start-up row
     - Each fd_ifbuf gets its own VBUF filter, or a VBUF source resistance far below its gate resistors, and the pair has start-up and CM loop rows.
     - fd_bias has a second 10 uA replica leg with its own 20 kohm and 2 pF filter (VBUFQ), one for each buffer, and the pair's startup row (iq_startup, every corner, last node printed) and cm_stability_i and _q rows (iq_cmloop) in the recorded sign-off. The single mixer ties both legs to its one buffer.
   * - R22
     - Two cores on one RF gate node lower the gate resistance from about 200 to 152 ohm, which the single mixer's DC formula does not see, so it over-predicts each core by about 1 dB and reaches 1.71 dB with the crossing case.
     - risks the pair's prediction row
     - The pair has its own constant, set once at tt on the pair, and a prediction row at every corner and both passive crossings.
     - the RF match is recomputed for about 152 ohm (cells/fd_iq.spice). The pair's production test, its own constant and its prediction row come with the work that draws the pair's floor plan and tests it, which is not built; signoff/pending lists it.
   * - R23
     - Twelve samples of the pair at three corners and its other rows add about 20 minutes to CI.
     - risks the CI time, no row
     - A merged-finger netlist for every drawn leaf, all of one sample's figures from one run, ratio figures at the coarsest tolerance checked against 1e-4, one pair run timed first, and recorded make targets for what does not fit.
     - the note Run time of the I/Q pair's benches: KLU for every bench but noise, the ratio figures at reltol 1e-3 and 50 ps checked against 1e-4 on two samples, the fault on a nominal signed-phase row, and the pair's configuration signed off in CI beside the single mixer's. The README gives the CI time.
   * - M1
     - Supply ripple at 1 MHz on 12 mismatch samples with other seeds gives 31.7 dB at slow_cold, and the 2 MHz row itself has 2.5 dB of margin, against the plan's 36 dB budget at the worst corner.
     - risks supply_rejection
     - The shares were separated first (runs/psrr_shares_slow_cold.txt): the larger bias generator moved the schematic's worst sample by 0.2 dB, and the extracted core adds no asymmetry of its own (89 dB without mismatch). The threshold mismatch of the RF NMOS pair dominates, through the supply's modulation of the DC offset it leaves on the IF nodes (runs/psrr_sensitivity_slow_cold.txt, doc/notes/supply-rejection-budget.rst). No change tried so far reaches 36 dB without costing another row.
     - the project row supply_rejection_budget (2 MHz, worst of 12, every corner), and `make psrr_frequencies` for 1, 2 and 4 MHz (runs/psrr_frequencies.txt).
   * - M2
     - In the startup run at slow_cold the IF buffer gates are still rising at the end of the 6 us record, because the 0.2 Mohm rhigh gate resistors are slowest there.
     - risks the output level after start-up
     - The gate resistors are 0.13 Mohm. The bench judges VBUF and both gates against 5 mV, which moves the buffer's gain by under 0.002 dB (blk_ifbuf, gain_shift_5mv_db).
     - the project row startup_output, from the same startup run as the specification's row.
   * - M3
     - Power at tt is 1.62 mW against the plan's 1.6 mW, after the bias generators were scaled for start-up.
     - minor
     - The follower sinks carry 0.24 mA in place of 0.3 mA, and the corrected terminations lower the stack current.
     - the project row power_budget (at most 1.45 mW at tt), from the conv run.
   * - M4
     - Gain moves about 1 dB per dB of LO power below 0 dBm, and at +6 dBm the LO gates reach 1.28 V, over their rating, while the datasheet gave no LO range.
     - risks gain and the gate rating with a weak or strong LO
     - The datasheet states -3 to +3 dBm as the LO range.
     - the lo_range bench at every corner with its three project rows (gain at -3 and +3 dBm, gate stress at +3 dBm).
   * - D1
     - G read as DC voltage gain predicts 6 dB low; 100 pF source blocks put start-up past 5 us.
     - risks users' test, start-up
     - Datasheet defines G as prodtest does and names 20 pF blocks.
     - prodtest and startup benches.
