IF buffer gain short at the typical corner
==========================================

Symptom
-------

The first cut of ``fd_ifbuf`` used followers of w=60u l=0.13u ng=10.
It gave -3.03 dB from the IF nodes to the buffer outputs at 5 MHz at tt, against a target of -3 dB.
The followers had been sized from a sweep with an ideal 0.3 mA sink and no coupling network, which promised about 0.5 dB more.

Cause
-----

The sweep left out three loads on the follower source.
The sink (w=60u l=0.5u ng=30) has an output conductance near 0.18 mS at 0.4 V, because its length is fixed by the 2u/0.5u reference unit.
The follower's own output conductance is near 0.29 mS.
Together they add almost as much as the 1 kohm half of the differential load.
The 2 pF coupling capacitor against the gate load and the 2 pF output capacitance take the rest.

Fix
---

The followers were widened to w=100u l=0.13u ng=10, which raises gm/Id to about 19 at 0.3 mA.
The gain is now -2.80 dB at tt, -2.63 dB at slow_cold and -2.94 dB at fast_hot.
The gate load grows to 0.07 pF per side, which still leaves the coupling divider loss small.
The wider device also lowers the gate-source voltage, so the output common mode rises by about 20 mV.
That adds sink headroom at slow_cold.

Drawn block at fast_hot
-----------------------

The first drawing of fd_ifbuf missed its own row (at least -3.5 dB) at fast_hot with -3.72 dB, and its schematic already gave -3.60 dB there.
Two changes made for other rows had cost the gain: the gate resistors were halved to 0.1 Mohm for the output start-up, which put the input high-pass corner at 1.3 MHz at fast_hot, and the sinks were cut to 0.2 mA for power.
The layout added 0.11 dB, mostly the coupling MIMs' bottom plates on the follower gates.
Wider followers gained nothing (-3.46 dB at w=140u and -3.52 dB at w=200u on the schematic), because the body effect sets the loss.

The block now has 0.13 Mohm gate resistors (corner 1.0 MHz at fast_hot), 24 sink fingers (0.24 mA) and the coupling MIMs turned so that their bottom plates sit on the IF nodes.
It gives -3.08 / -2.83 / -3.37 dB drawn and extracted (`signoff run signoff/fd_ifbuf.toml`, run of commit 142cb2e), against -3.00 / -2.76 / -3.28 dB on the schematic.
At the crossing fast_hot_low_supply it still gives -3.56 dB, which stands in signoff/pending (doc/notes/crossings-drawn-blocks.rst).
