RF match gain lost to the PMOS coupling branch
==============================================

Symptom
-------

The first core sized on the bench gave 3.8 dB of voltage gain from the RF source to the gates, against a +5 dB budget.
Retuning the shunt capacitor of the match moved it by less than 0.2 dB.

Cause
-----

Each RF gate drives its PMOS gate through 1 pF of coupling, and the PMOS gate returns to TAP through the 0.6 kohm self-bias resistor.
At 905 MHz that branch is about 0.63 kohm of mostly real load beside the termination, so the gate resistance fell from about 200 ohm to about 130 ohm.

Fix
---

The branch stays, because the self-bias loop needs it.
The rppd termination was lengthened from l=1.2u to l=2.4u (w=2u) so that the termination and the branch together present about 200 ohm.
The match gain then came to 5.5 dB at tt, with the shunt capacitor at 1 pF.
