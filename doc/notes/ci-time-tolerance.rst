CI run time with the model, the controller flow and prodtest in d_cosim
======================================================================

Symptom
-------

The CI run of commit 5e42f11 passed but took 38 minutes on 8 cores, against the 30 minutes that CI aims at.
The spec check of field_doubler.toml took 1987 s of it.
Read from the run folders' file times, the 36 supply rejection runs cost about 190 s each, 48% of all simulation time,
and the three start-up runs about 730 s each. signoff queues the benches in the order of the specification's rows,
so start-up began at 1234 s and ended the check at 1986 s.

Cause
-----

Both benches ran at reltol 1e-4, the tolerance of the RF benches, and their time steps were set by ngspice's
truncation-error control, not by their maximum step: psrr with a 100 ps cap in place of 50 ps took 205 s against 192 s
on one sample alone.

Fix
---

- psrr runs at reltol 1e-3. Both halves of the stack take the same time steps, so the tolerance error cancels in the
  differential phasor. All 36 samples were rerun (`signoff sim signoff/field_doubler.toml psrr --corner
  tt,slow_cold,fast_hot -j 5`, extracted core) and compared with the CI run of 5e42f11: every rejection under 50 dB moved
  by at most 0.08 dB, the worst of each corner by at most 0.04 dB (slow_cold 32.50 to 32.52 dB), and one sample at 59.8 dB
  by 0.49 dB. One sample alone took 115 s against 192 s.
- startup runs at reltol 3e-4. At slow_cold it gave settle_us 2.37 us, as at 1e-4, and a final supply current of 1.3473 mA
  against 1.3487 mA, in 513 s against 761 s. At 1e-3 it took 294 s, with the same settle_us but the current 0.5% off,
  a quarter of the 2% band, so 3e-4 was kept.
- A shorter settling time before the psrr window was tried and dropped: 100 ns in place of 200 ns moved the worst
  sample by 0.4 dB, because the IF buffer's settling no longer cancels well between the two runs.

A list schedule of 8 slots over the measured times in the specification's order puts the spec check at about 1470 s,
against 2002 s for the old times, which the same schedule reproduces within 1% of the 1987 s measured.
The CI run of commit d033498, which made this change, took 30 minutes 41 s on a clean clone: the spec check 1552 s, its
faults 184 s. Start-up still ends the spec check (it began at 960 s). Its psrr figures are the rerun's above, and every other
figure, start-up's included, is the same as in the run of 5e42f11.
