T-switch middle node driven below VSS at tap edges
==================================================

Symptom
-------

After the switches were widened for read error, the middle node of each T-switch dipped below VSS for about a nanosecond whenever a tap turned on or off.
The worst dip was -0.13 V at slow_cold, against the -0.05 V limit on any switch terminal.

Cause
-----

The middle node carries only junction capacitance.
While it floats, the gate edges of the series switches couple straight into it.
With the shunt driven from the NAND output, the PMOS gates and the shunt gate fell together at turn-on, so for a moment neither the shunt nor a series switch held the node.
Driving the shunt from the inverted series gate instead made the turn-off worse (-0.14 V), because the 16 um LO NMOS then dropped its gate onto a floating node.

Fix
---

The shunt now overlaps both edges.

- A fast-rise, slow-fall gate signal (``*_hold`` and ``*_shunt``) turns the shunt on at once when the tap turns off, and only releases it after the series gates are up when the tap turns on.
- The NMOS series gates fall through a weak 0.3/2 um pull-down, so the shunt is already on while their charge leaves.
- The shunt is 2 um wide, so the gate charge that still couples in makes a small dip.

The least switch terminal voltage is now -0.022 V at slow_cold, -0.008 V at tt and -0.003 V at fast_hot.
The short overlap of shunt and series switch pulls the switch-side node down for a few nanoseconds at each tap edge.
This happens only in test mode, and the node stays above VSS.
