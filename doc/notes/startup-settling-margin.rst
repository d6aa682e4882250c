Start-up held back by the bias generators' charging current
============================================================

Symptom
-------

The startup bench gave 4.61 us at slow_cold and 3.69 us at tt, against the 5 us row.
The supply current settled last, and the IF common mode about 1 us before it.
The aim was at least 1.5 us of margin at every corner.

The bench now also prints the settling time of each bias node within 1 mV (``settle_node_NAME_us``) and names the last one.
A 2% band would hide the problem on these nodes, because the stack current moves by 3 to 4% per millivolt of VBLO.
The nodes are filtered over 20 ns like the row's own signals, and the gate pairs are averaged so that the LO and RF drive cancel.

Cause
-----

The LO and RF gates both charge the bench's 20 pF source blocks through their gate resistors, about 55 pF on each bias line.
Two things made the lines slow:

- Only the replica's share of the PMOS current charges the line.
  On the LO side the sink takes 40 uA of the 54 uA, which leaves 14 uA for 55 pF and 0.42 V at slow_cold.
  The stack therefore stayed off until about 2 us.
- The RF line sat behind about 11 kohm of replica and 4 kohm of filter resistor, a time constant near 1 us.
  VBRN sets COM, and COM moves the LO pair's current through its drain voltage and the IF common mode through the CM loop.

Once VBLO was made faster on its own, VBRN was clearly the limit.

Fix
---

Both generators in ``fd_bias`` now run at a multiple of their first current, with the current densities and drops unchanged:

- The LO generator is three times its first size (162 uA from the PMOS, three replica fingers, three 4.3 kohm drop units in parallel, a 120 uA sink).
- The RF generator is four times its first size (104 uA, four replica fingers, four 7.7 kohm units in parallel).
- The VBRN filter resistor is 1 kohm (was 4 kohm).

The resistors are repeated units rather than wider ones, so VBLO and VBRN keep their ratios to the replicas.
The extra 186 uA costs about 0.2 mW at tt.
The gate resistors in ``fd_input`` are unchanged.

Results
-------

The figures before the change are from the schematic, from ``signoff sim signoff/field_doubler.toml startup --corner CORNER``, and the fast_hot one from the last full schematic ``signoff run signoff/field_doubler.toml``.
The figures after the change are from the extracted core with merged fingers, from the clean run that ``signoff run signoff/field_doubler.toml --only faults`` makes of every row, with the startup bench's 8 us record and 60 ps step.

Start-up (``settle_us`` of the startup bench) and the last bias node to settle within 1 mV:

=========  ===========  ==========  ==================================  =====================
Corner     Before (us)  After (us)  Last node, before                   Last node, after
=========  ===========  ==========  ==================================  =====================
tt         3.69         1.59        not recorded                        buffer gates, 3.80 us
slow_cold  4.61         2.39        VBRN, RF gates and COM, over 7 us   buffer gates, 5.67 us
fast_hot   2.94         0.99        not recorded                        RF gates, 2.60 us
=========  ===========  ==========  ==================================  =====================

At slow_cold before the change, VBLO reached 1 mV at 4.21 us and VBRN had not done so by the end of the record.
After it, the follower gates of ``fd_ifbuf`` are the last node within 1 mV at tt and slow_cold.
They follow the IF common mode through the coupling capacitors and do not hold back the supply current.

The rows the change can move, after the change:

================================  =========  ======  =========  ========
Figure                            Bench      tt      slow_cold  fast_hot
================================  =========  ======  =========  ========
conversion gain (dB)              conv       12.34   14.50      10.03
power (mW)                        conv       1.62    1.41       1.83
CM loop phase margin (deg)        cmloop     78.1    77.4       91.0
input 1 dB compression (dBm)      p1db               -15.87
largest core gate voltage (V)     p1db               0.897
least PMOS source-drain (V)       p1db               0.157
DC test prediction error (dB)     prodtest   0.029
================================  =========  ======  =========  ========
