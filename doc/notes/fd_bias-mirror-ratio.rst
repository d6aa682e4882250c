Bias generator replica currents high at the typical corner
==========================================================

Symptom
-------

The first cut of ``fd_bias`` gave VBRN = 0.83 V at tt, against about 0.77 V expected from the RF replica's Vgs plus 0.2 V.
The RF replica carried about 30 uA instead of 26 uA, and the block drew 103 uA instead of 88 uA.

Cause
-----

Every PMOS current is a copy of one PMOS diode, and that diode is fed by a copy of the VSINK unit (w=2u l=0.5u at 10 uA).
In the first cut that copy fed the diode directly, so its drain sat at VDD minus the PMOS Vsg, about 0.7 V at tt and 0.9 V at fast_hot.
The master diode sits at its own Vgs, 0.32 V to 0.47 V over the corners.
The l=0.5u device changes its current by about 6 % per 100 mV of drain voltage, so the leg ran about 15 % high at tt and more at fast_hot.
The same drain follows VDD, so supply ripple would also have reached every replica current.

Fix
---

The copy (XMNP) is now cascoded by XMCAS, whose gate is the IBIAS pin.
A wide diode (XMCASD) stacked on the master sets IBIAS one Vgs above VSINK, which holds the drain of XMNP within 0.05 V of VSINK at every corner.
XMCASD runs at half the current density of XMCAS, so XMCAS keeps about 0.1 V of drain voltage at slow_cold.

- The PMOS reference leg carries 9.7 uA to 9.9 uA over the three corners.
- VBRN is 0.77 V at tt.
- 20 mV of 2 MHz ripple on VDD moves VBRN by less than 0.6 mV at every corner.

The cost is the IBIAS pin voltage, which is now 0.72 V at tt and 0.89 V at slow_cold.
The source that drives IBIAS must tolerate that level.
