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
