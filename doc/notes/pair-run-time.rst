Run time of the I/Q pair's benches
==================================

Symptom
-------

One iq run of the pair (600 ns, every drawn block extracted twice over, reltol 1e-4 and a 20 ps step) took about
170 s of CPU a sample, measured as two tt samples through `signoff sim signoff/field_doubler_iq.toml iq --corner tt
--samples 2 -j 2` on copies of the tree before the pair's first commit. The pair's rows need 36 such runs for the
rows of 12 samples at three corners, four levels of compression at each corner, and a start-up run of 6.5 us at each
corner, which took 19 min 21 s of CPU at slow_cold. With the planted fault on the 12-sample phase row, whose fault run
simulates that row at all its corners and samples, that is about 17900 s of CPU, or 37 minutes on 8 cores, beside a CI
run that already took 32 minutes.

Cause
-----

The pair's netlist has 1450 circuit equations and about 210 PSP transistors, 126 of them in the two test switch
blocks, and a 50 ps step over 600 ns is 12000 time points. With ngspice's default sparse solver, 127 s of a 310 s
nominal run went into factoring the matrix and 153 s into loading the devices (`rusage all` on one run). The start-up
run's steps are set by ngspice's truncation error on the 450 MHz LO, not by its step cap: a 200 ps cap took the same
16 min 28 s of CPU as 100 ps and gave the same figures.

Fix
---

- ngspice's KLU solver (`options = "klu"` in the pair's configuration and in field_doubler.toml). On one 100 ns run
  the factor time fell from 11.5 s to 0.95 s with the same 6618 iterations, and two tt samples of iq gave the same
  figures to four digits in 86 s of CPU a sample against 170 s. The noise bench keeps the sparse solver, since ngspice
  has no noise analysis with KLU; the start-up run gained little (17 min 6 s). On the single mixer at tt, side by side,
  conv took 56 s against 85 s and startup 274 s against 281 s, with the same figures.
- The ratio figures run at reltol 1e-3 and a 50 ps step. On the two tt samples against 1e-4 and 20 ps, the gain
  imbalance moved by at most 0.001 dB, the phase by 0.003 degree and the image rejection by 0.08 dB; the gains moved
  by 0.07 dB and the leakage by 0.26 dB, against rows with more than 6 dB and 13 dB of margin. reltol 1e-3 at 20 ps
  took as long as 1e-4 at 20 ps. A 100 ps step saved 14% more and moved the gains by 0.55 dB, so it was not taken.
  The compression bench runs at the same tolerance: at tt the compression at -14 dBm moved by at most 0.03 dB
  (table below, `signoff sim signoff/field_doubler_iq.toml iq_p1db --corner tt` on copies of the tree).
- The window stays at 400 to 600 ns: a 200 to 400 ns window read the phase 0.9 degree lower on the same two samples,
  and a 1.6 to 2.4 us window on the nominal tt pair reads it 0.09 degree higher and the gains 0.05 dB higher than the
  400 to 600 ns window (runs/iq_window_tt.txt).
- Start-up stays at reltol 3e-4, as the single mixer's: at 1e-3 the slow_cold run took 8 min 10 s against 17 min 6 s
  with the same settle_pair_us of 3.86 us, but the final supply current moved 0.6%, as in the single mixer's case
  (CI run time with the model, the controller flow and prodtest in d_cosim).
- The planted fault is caught by a nominal tt row on the signed phase (signed_phase, 88 to 92 degrees, the same
  2 degree budget), so that its fault run is one pair run in place of 36. The 12-sample phase row still holds
  the distance from 90 degrees at every corner.

After these the pair's whole sign-off is 46 runs in its spec check and one in its fault check. `make iq_signoff`
took 13 min 45 s on 8 cores (spec check 776 s, fault check 49 s, 90 min of CPU), with the three start-up runs ending
the spec check. CI signs it off beside the single mixer's configurations, and the README gives the whole run's time;
`make iq_signoff` keeps the same run with every sample's figures (runs/field_doubler_iq_signoff.txt).

.. list-table:: compression at tt, no mismatch, against the deck at 1e-4 and 20 ps
   :header-rows: 1

   * - figure
     - reltol 1e-4, 20 ps
     - reltol 1e-3, 50 ps
   * - gain of I and Q at -40 dBm (dB)
     - 10.500, 10.513
     - 10.425, 10.439
   * - gain of I and Q at -14 dBm (dB)
     - 9.696, 9.684
     - 9.638, 9.637
   * - compression of I and Q at -14 dBm (dB)
     - 0.804, 0.829
     - 0.787, 0.802
   * - input 1 dB compression of I and Q (dBm)
     - -14.0, -14.0 (lower bounds)
     - -14.0, -14.0 (lower bounds)
   * - CPU time
     - 10 min 7 s
     - 4 min 43 s
