Noise figure estimate held up by flicker noise in the core
==========================================================

Symptom
-------

The first noise estimate at tt gave a double-sideband noise figure of 22.8 dB against the 14 dB stretch row.
About 70% of the IF-band output noise came from the RF PMOS pair, mostly its flicker noise at 5 MHz.

Cause
-----

The PMOS pair carries the stack current straight into the IF nodes, so its drain noise at 5 MHz is not converted and lands on the IF as it is.
At w=12u l=0.13u its gate area is small and its flicker corner is well above 5 MHz.

Fix
---

The PMOS pair is now w=48u l=0.5u, 16 times the gate area at about the same W/L.
Its longer channel also raises the load resistance, so the conversion gain at tt rose from 10.0 dB to 12.2 dB.
The estimate at tt fell to 18.6 dB (schematic, `signoff sim signoff/field_doubler.toml noise --corner tt`).

The largest shares are now the RF NMOS pair (20% each, again mostly flicker), the PMOS pair (14% each) and the PMOS self-bias resistors (7% each).
The RF-band noise at the gates is twice the source's own, because the rppd termination matches the source.
The row stays open in signoff/pending.
A longer RF NMOS would lower its flicker noise, but it raises the 2f_LO leakage and costs headroom at slow_cold, so it needs its own study.

Third attempt, not adopted
--------------------------

The RF NMOS pair was made w=60u l=0.26u, four times the gate area at the same W/L, in a copy of the schematic.
At tt on the schematic (`signoff sim ... --schematic`, noise, conv and leak) the estimate fell to 16.7 dB, still above 14 dB.
The gain rose to 13.7 dB, and the nominal 2f_LO leakage rose to -46.8 dBm because of the larger gate capacitance on COM.
Because the row stays missed and the change would cost leakage margin and a new layout, the drawn core keeps w=30u l=0.13u.

Fourth attempt, not adopted
---------------------------

The fourth attempt combined three changes in a copy of the schematic: the RF NMOS pair at w=60u l=0.26u (four times its gate area), the RF PMOS pair at w=96u l=1u (twice its length at the same W/L), and the PMOS self-bias resistors at w=2u, half their resistance and so half their noise voltage.
It was run on the schematic, with the IF buffer at its earlier 0.2 mA sinks and 0.1 Mohm gate resistors (`signoff sim ... --schematic`, noise, conv, p1db and cmloop at tt, leak on 12 samples at tt).

- The estimate at tt fell to 16.6 dB, still above the 14 dB stretch row.
- The worst 2f_LO leakage of 12 samples rose to -44.7 dBm, over the -45 dBm that the leakage is held to.
- The larger RF pair draws more stack current, so power rose to 1.50 mW at tt, over the 1.45 mW budget.
- The least PMOS source-drain voltage at -14 dBm fell to 0.139 V at tt, closer to its 0.12 V row than the adopted design.

Because the stretch row stays missed and the change breaks the leakage and power budgets, the design keeps the RF NMOS pair at w=30u l=0.13u and the PMOS pair at w=48u l=0.5u.
The estimate of the adopted design, with every on-chip block drawn and extracted, is 19.1 dB at tt (noise bench through `signoff sim`).
The same copy gave 39.8 dB of supply rejection for the worst of 12 samples at slow_cold on the schematic, against 38.2 dB for the adopted schematic.
