IF output still settling at the end of the start-up record
===========================================================

Symptom
-------

The startup row watches the mixer's IF common mode and supply current, and met it.
The IF buffer's gates were not watched against a band, and in the CI run at slow_cold they read 0.744 V at 2 us, 0.829 V at 4 us and 0.848 V at 6 us, still rising at the end of the record, so the output level was not at its operating point within the 5 us of the row.

Cause
-----

Each follower gate is biased from VBUF through rhigh behind a 2 pF coupling capacitor.
At 0.2 Mohm and slow_cold, where rhigh is highest, that is a time constant near 0.7 us, and the gates also follow the slow tail of the IF common mode through the coupling capacitors while VBUF itself settles.

Fix
---

- The gate resistors are 0.13 Mohm (rhigh w=0.5u l=39u). With 0.1 Mohm the output settled in 3.35 us at slow_cold, but the buffer's high-pass corner then reached 1.3 MHz at fast_hot and cost the gain row there.
- The startup bench now prints settle_output_us, the time after VDD at 90% until VBUF and the average of the two gates stay within 5 mV of their final values, and the project row startup_output holds it at 5 us. A gate still moving at the end of the record leaves the figure unprinted, so the row fails.
- 5 mV at the gates moves the buffer's 5 MHz gain by about 0.0015 dB (blk_ifbuf, gain_shift_5mv_db), because the sinks set the follower current, so the band holds the output level.

With every block extracted the output settles in 2.26 / 3.54 / 0.93 us (tt / slow_cold / fast_hot, run of commit 142cb2e), with buffer_gates the last output node.
With the I/Q pair's second buffer reference leg tied to the same VBUF, two replica legs charge it, and the output settles in 2.01 / 3.14 / 0.64 us (CI run of commit 3d5351a).
