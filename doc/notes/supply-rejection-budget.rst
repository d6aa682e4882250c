Supply rejection short of its 36 dB budget
==========================================

Symptom
-------

The specification's row asks for 30 dB, and the plan budgets 36 dB for the worst of 12 samples at the worst corner.
With fd_core drawn the CI run gave 32.5 dB at slow_cold, and with every on-chip block drawn the worst sample at slow_cold is 32.9 dB (`signoff sim signoff/field_doubler.toml psrr --corner slow_cold`), so the project row supply_rejection_budget is missed.

Shares
------

The two changes that came together when the core was drawn were separated first (runs/psrr_shares_slow_cold.txt, `scripts/psrr_shares.sh slow_cold` in a checkout of commit 5fc41cd, where fd_core alone is drawn, 12 samples at slow_cold):

- With the larger bias generator and the schematic core the worst sample is 36.4 dB, against 36.6 dB before the generator grew.
- With the extracted core the worst sample is 32.5 dB.

The extracted core adds no asymmetry of its own: without mismatch it gives 89 dB.
A 0.5% width step on one RF NMOS moved the IF ripple by 0.0280 mV on the extracted core and by 0.0270 mV on the schematic, so it does not raise the sensitivity either (one-off runs in a scratch copy, not recorded in runs/).
The samples draw their mismatch in netlist order, so the extracted netlist gets other draws than the schematic, and one of them (sample 7 since the blocks were drawn) lands badly on the RF pair.
On the present design the schematic's worst sample is 38.2 dB and the extracted one 32.9 dB.

Cause
-----

runs/psrr_sensitivity_slow_cold.txt puts one imbalance at a time into the symmetric schematic.
A threshold step on one RF NMOS gives far more IF ripple per sigma of the pair than anything else (0.14 mV against 0.02 mV for the PMOS pair, and under 0.04 mV for a 1% step in any resistor or capacitor).
The LO pair cancels exactly, and quiet bias lines (ideal 2 nF on VBLO or VBRN) change nothing.
The drawn fd_bias carries about 18% more supply ripple on its outputs than its schematic, through the parasitic coupling of its mirror gate line to the mirror drains (blk_bias on the merged netlist, a one-off run outside runs/), which for that reason does not move the IF ripple either.

The mechanism is a product.
The RF pair's offset leaves a DC difference on the IF nodes of about 8 times the offset (16 mV for 2 mV), which the buffer's coupling blocks.
The IF common mode follows VDD, because the PMOS pair is self-biased, so the ripple lands on the RF NMOS drains, which sit a few hundred millivolts above COM at slow_cold, and it modulates the differential gain that holds that DC difference by about 1% for 20 mV.
The kit's length mismatch (2 nm on 0.13 um) adds about as much current mismatch as the threshold term and does not shrink with area.

Attempts
--------

Each was run against the same RF NMOS step on the schematic at slow_cold (runs/psrr_sensitivity_slow_cold.txt), and the first also on 12 samples:

1. RF NMOS pair at four times its gate area (w=60u l=0.26u), in the copy of the fourth noise attempt: the worst of 12 schematic samples rose from 38.2 to 39.8 dB, but the 2f_LO leakage rose to -44.7 dBm and the power to 1.50 mW, over their budgets (doc/notes/noise-pmos-flicker.rst).
2. A fourth bleed leg, which lifts the IF nodes and gives the RF NMOS more drain voltage: 26% less ripple per sigma, but the shift then leaves the fd_trim row (0.11 to 0.2 V at code 01) and the PMOS pair's headroom.
3. Loads of l=13u in place of 20u: 26% less ripple, but every gain falls by the same ratio and the gain at -3 dBm LO at fast_hot would drop under its 4 dB row.

A lower COM (RF replica units at l=24u) gave 5%, and a wider RF pair at the same length 14%.
None of these reaches 36 dB on the extracted draws without breaking another row, so supply_rejection_budget stays in signoff/pending with its best figure, and the specification's 30 dB row holds at every corner.
A larger gain would need a change to the architecture, such as a DC servo of the IF difference, which the IF node capacitance makes expensive below 5 MHz.

With the pair's second buffer reference leg (fd_bias VBUFQ), which the single mixer ties to its one buffer, VBUF is held
by two replica legs and two filters in parallel. The worst of 12 samples then reads 34.2 dB at 2 MHz at slow_cold
(`signoff sim signoff/field_doubler.toml psrr` with KLU on the tree of the pair's commit, and runs/psrr_frequencies.txt),
35.2 and 34.8 dB at 1 and 4 MHz at slow_cold, and 34.1 dB at 4 MHz at fast_hot, down from 35.8 dB. The row stays in
signoff/pending with these figures.
