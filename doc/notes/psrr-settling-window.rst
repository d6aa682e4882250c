Supply rejection read through the IF buffer's settling
======================================================

Symptom
-------

The first psrr bench read the 2 MHz part of the differential IF over 200 to 700 ns after the LO started.
At tt the 12 mismatch samples gave 16.7 dB to 33.7 dB, nine of them under the 30 dB row, while the nominal circuit gave 188 dB.
The differential ripple at the mixer IF nodes was at most 0.38 mV, but at the buffer output it reached 2.9 mV.

Cause
-----

The benches start from the operating point with the LO off.
When the LO starts, the stack current rises from near zero to about 0.5 mA and the IF nodes move.
The IF buffer's coupling capacitors then settle through their bias resistors with a time constant of about 1 us.
With mismatch the two sides settle by different amounts, and that slow differential tail has a 2 MHz part of a few millivolts.
It was not supply ripple, so the bench measured the wrong thing.

Fix
---

The bench now runs each sample twice, without and with the ripple, and subtracts the two 2 MHz phasors.
The settling is the same in both runs of a sample and drops out.
At tt the worst of 12 samples is then 35.9 dB (schematic, `signoff sim signoff/field_doubler.toml psrr --corner tt`).
