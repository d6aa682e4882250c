Bias generator output lines slow under the mixer load
=====================================================

Symptom
-------

The first output filters of ``fd_bias`` used 30 kohm of rhigh and 2 pF of MIM on each of VBLO, VBRN and VBUF.
They were sized against a few pF of gate load, and met the 0.3 us time constant there.
The mixer hangs more than that on VBLO and VBRN.
Each line feeds two gates through 10 kohm, and each gate carries the 5.4 pF termination of ``fd_input`` and the match shunt capacitor (2.3 pF on the LO side, 1 pF on the RF side).
With that load the lines were three to four times too slow at slow_cold.

Cause
-----

The time constant of a line is the block's output resistance times the filter capacitor and the mixer load together.
Behind VBLO sat the replica (about 4 kohm), the 17 kohm drop resistor at 10 uA and the 30 kohm filter resistor.
Behind VBRN sat the replica on its common-node resistor (about 11 kohm) and the filter resistor.
Against 15 pF of load, a low-pass with a large series resistor cannot stay under 0.3 us.

Fix
---

The mixer load now does most of the filtering, and the series resistance is kept small.

- The LO drop runs at 20 uA through 8.5 kohm, which halves its series resistance for 10 uA more supply current.
- The filter resistors are 2 kohm rppd on VBLO and 4 kohm rppd on VBRN, each with 2 pF.
- VBUF keeps 20 kohm, because the IF buffer reaches it through 0.58 Mohm.

Results at slow_cold with the mixer gate load:

==========================  =========  =====
Figure                      First cut  Final
==========================  =========  =====
VBLO time constant (us)     1.21       0.30
VBRN time constant (us)     0.90       0.28
VBLO settling to 2 mV (us)  5.0        1.3
VBRN settling to 2 mV (us)  4.7        1.4
==========================  =========  =====

Settling counts from the end of the 1 us supply ramp.
The 20 pF DC blocks of the bench RF and LO sources also charge through the gate resistors.
With them each gate carries about 27 pF, and the lines still settle in about 5 us.
That case needs less capacitance on the gates or a buffered bias line, which the present current budget does not allow.

In the whole mixer the start-up bench still missed at slow_cold, so the LO line was made stiffer once more.
The LO drop now runs at 40 uA through 4.3 kohm, the VBLO filter resistor is 0.5 kohm, and the IF buffer's gate resistors are 0.2 Mohm.
The note on start-up in the whole mixer gives the figures.
