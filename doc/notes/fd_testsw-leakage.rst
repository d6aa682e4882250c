Bus leakage of the off taps at fast_hot
=======================================

Symptom
-------

With the first wide switches (16 um NMOS on both sides of the LO taps, 8 um NMOS on both sides of the RF and IF taps), the LOGP read at fast_hot was 1.07 mV off.
The LO series resistor carried 66 nA while the meter drew only 45 nA.

Cause
-----

Every off tap holds its middle node at VSS, so its bus-side NMOS sees the full bus voltage with its gate at VSS.
At fast_hot these devices together drew about 20 nA from the bus, and that current flowed through the 15.5 kohm of the LO tap that was being read.
The wide LO bus-side NMOS did the same to the IF reads.

In SG13G2 the lv NMOS off current grows with channel length.
At fast_hot and 0.45 V it is about 0.9 nA per um at L = 0.13 um and 5.5 nA per um at L = 0.3 um.
The same longer device has the lower threshold at slow_cold, so length trades leakage against on-resistance.

Fix
---

- Every bus-side NMOS is at minimum length. The RF and IF ones are 4 um, a balance of their slow_cold on-resistance at 0.5 V against their leakage into an LO read.
- The LO legs are NMOS only. Their PMOS never conducted at 0.3 to 0.45 V and only added leakage.
- The node-side NMOS use L = 0.3 um for on-resistance at slow_cold, because their leakage runs to VSS and never reaches the bus.

The LOGP read at fast_hot is now 0.88 mV, with 54 nA in the series resistor.
The node-side devices draw up to 87 nA from a tapped node at fast_hot while the tap is off (``tap_leak_na``, IFMP at 0.95 V), and 57 nA from LOGP.
On an LO gate behind its 10 kohm bias resistor that is a shift of about 0.6 mV.
