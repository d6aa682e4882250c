Test switch read error from the tester's meter current
======================================================

Symptom
-------

The first cut of ``fd_testsw`` put about 20 kohm of rppd between every tapped node and its T-switch, with 24 fF to VSS on the LO side.
At tt the bench read every tap high by more than the 1 mV budget.

===========  ==============  =============
Tap          First cut (mV)  Final (mV)
===========  ==============  =============
LOGP 0.45 V  6.20            0.80
LOGN 0.30 V  1.55            0.53
RFGP 0.70 V  1.85            0.49
RFGN 0.50 V  1.14            0.31
IFMP 0.95 V  2.13            0.57
IFMN 0.45 V  0.99            0.27
===========  ==============  =============

Cause
-----

Two effects added up.

- The tester's voltmeter is 10 Mohm, so it draws V/10 Mohm through the series resistor and the switches. At 0.95 V that is 95 nA, and 20 kohm alone drops 1.9 mV. The series resistor is therefore not free in accuracy.
- With 24 fF the LO ripple left at the switch was about 0.28 V peak. The NMOS conductance falls as its terminal voltage rises, so the switch rectifies the ripple and shifts the bus down by roughly a^2/(2 Vov) for a ripple amplitude a. This gave most of the 6 mV on LOGP.

Fix
---

- The RF and IF taps use 5 kohm. Their nodes never go below VSS, and with about 8 fF of off-switch capacitance 5 kohm sits far below 1/wC at 905 MHz, so the real part of their load stays above 74 kohm at every corner.
- The LO taps use 17 kohm with 2 pF of MIM at the switch side. The ripple at the switch is about 5 mV, and the rectified error is under 0.05 mV.
- The switches were widened until their share at slow_cold is about 0.1 mV.

The LO tap cannot meet both of its budgets.
Behind a large filter capacitor the real part seen by the LO gate at 905 MHz is the series resistor itself, and the read error is 0.45 V times the whole series resistance over 10 Mohm.
With rppd 8.7% high at slow_cold, 20 kohm would read about 1.05 mV there.
The 1 mV read error is kept at every corner, so the LO gates see 17.0 kohm at tt (15.5 kohm at fast_hot) instead of the 20 kohm target.
Against a gate matched to a few hundred ohms this costs well under 0.1 dB.

Drawn block
-----------

On the drawn fd_testsw the RF and IF tap inputs carry 14.2 to 14.9 fF (``load_c_ff`` of blk_testsw over the corners, 8.0 fF on the schematic), because about 7.8 fF of wiring sits on each input node: 2.8 fF to the middle node, 2.7 fF to VSS and 1.1 fF to the bus.
The real part of the load they present at 905 MHz then falls from above 74 kohm to roughly 30 to 35 kohm, an estimate from those capacitances and not a run.
That is still over 100 times the gate termination, and no row covers it.
The read error is unchanged: 0.82 / 0.91 / 0.89 mV (tt / slow_cold / fast_hot) against the project's 1 mV row on the drawn block (`signoff run signoff/fd_testsw.toml`).
