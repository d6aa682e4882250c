Sign-off run time with the extracted core
=========================================

Symptom
-------

With Magic's extraction of fd_core in every bench, one conv run at tt took 133 s against 75 s on the schematic core (runs/extracted_timing.txt).
Scaled from the 21-minute schematic sign-off run, the extracted run with the core configuration and the two faults would have taken about 40 minutes, over the 30 minutes that CI aims at.
The supply rejection bench was the largest share, with 36 runs of two 700 ns transients each, and the start-up bench the longest single run, with 8 us of LO-driven transient.

Cause
-----

Magic writes one device per finger, so the core's six transistors become 70 and the circuit's matrix grows by about half.
The supply rejection and start-up benches also used a maximum step finer than their figures need, because each had taken the step of the RF benches.

Fix
---

- The benches of field_doubler.toml simulate the extracted core with its parallel fingers merged (layout/merge_fingers.py). It keeps every capacitor of Magic's extraction, and signoff's netgen run matches it to cells/fd_core.spice. conv at tt then took 93 s.
- psrr has the RF off, so its step went from 20 ps to 50 ps. On two mismatch samples the rejection moved by 0.01 and 0.04 dB.
- startup records 6 us with a 100 ps step in place of 8 us with 60 ps. settle_us at slow_cold was 2.37 us against 2.40 us before.

The whole CI run then took 29 minutes on 8 cores, from `bash .ci/run` in a clean clone.
fd_core.toml still simulates Magic's own extraction for its core row.
