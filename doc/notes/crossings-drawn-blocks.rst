Two block rows missed at the crossings
======================================

Symptom
-------

With every on-chip block drawn and extracted, `make crossings` ran the shortest bench of each block at the five crossings of the specification's ranges (runs/crossings.txt).
Every row of the specification held there.
Two of the blocks' own rows missed:

- fd_ifbuf's gain into 2 kohm and 2 pF was -3.56 dB at fast_hot_low_supply (ff, 1.08 V, 85 C), against at least -3.5 dB. At the CI corners it is -3.08 / -2.83 / -3.37 dB.
- fd_testsw's read error was 1.05 mV at fast_hot_slow_passives (ff, 1.32 V, 85 C, wcs passives), against at most 1 mV, on the LOGP tap. The other taps read 0.43 to 0.87 mV there.

Cause
-----

- The follower loses most of its gain to the body effect and its 0.24 mA sink current. At 1.08 V and hot the fast follower has the least overdrive to spare, and the buffer's high-pass corner sits at 1.0 MHz, its highest, because rhigh is lowest. The sink current was cut from 0.3 mA to keep power under 1.45 mW at tt, and the 24 fingers left the row 0.13 dB at fast_hot.
- The LO tap reads through 17 kohm of rppd. With the passives at wcs the resistor is about 9% high, and hot switches leak most onto the bus, so the error grows past the 1 mV that the tap was sized for at the CI corners (doc/notes/fd_testsw-read-error.rst).

Fix
---

Neither is mended yet, and both stand in signoff/pending.
A larger follower current costs the power budget, since 4 more sink fingers add about 0.1 mW, and a shorter LO tap resistor loads the LO gates harder, which the tap's 905 MHz budget already exceeds.
Neither case moves a row of the specification: the conversion gain at fast_hot_low_supply and the production-test error at fast_hot_slow_passives both hold (runs/crossings.txt).
