Model bench: cubic term read with the IF nodes free
===================================================

Symptom
-------

The first model bench gave an IIP3 of -11.7 dBm on the model at tt, while the extracted p1db bench reads an input P1dB of -14.7 dBm.
For a cubic term alone the intercept lies about 9.6 dB above the 1 dB point, so the model's third-order term was about 7 dB too strong.
The same first run gave a model conversion gain 1.3 dB above the transistors'.

Cause
-----

There were two faults in the bench, not in the circuit.

- The cubic coefficient came from DC steps of plus and minus 100 mV on the RF gates with the IF nodes free.
  The DC gain into the IF nodes is about 8.7 at the LO rest state, so the IF pair swung by almost 0.9 V and ran out of headroom.
  In operation the 905 MHz current goes into the IF node capacitors, and only the 5 MHz product develops a swing.
- The mean over the LO states divided the trapezoid sum by 3.5 in place of 4, which raised the match gain, the buffer gain and the IF admittance by 8/7.
  The unit test that now checks the mean of a constant and the cos 2 theta part of a known function would have caught it.

Fix
---

The RF pair's current is now read with both IF nodes held at their operating level by sources through 1 mohm, and the cubic coefficient is taken from that current.
The tester's DC gain (the model's test-mode transfer) is still read with the IF nodes free, as the tester sees it.
With both fixes the model reads 12.51 dB against 12.34 dB from the CI run of the conv bench at tt, and its IIP3 is -2.5 dBm (model bench, tt, extracted core, development run).
