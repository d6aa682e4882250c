Start-up held back by the IF buffer's gate bias
===============================================

Symptom
-------

The startup bench at slow_cold gave 5.81 us from VDD at 90% until the supply current stayed within 2%, against the 5 us row.
The IF common mode settled in 4.97 us.

Cause
-----

The follower gates of fd_ifbuf were biased through 0.58 Mohm of rhigh behind 2 pF coupling capacitors.
That is a 1.2 us time constant at tt and more at slow_cold, where rhigh is higher.
The follower current follows its gate, so the supply current needs about four time constants to reach 2%.

Fix
---

The gate-bias resistors are now 0.2 Mohm (rhigh w=0.5u l=60u), a time constant of about 0.4 us.
The input high-pass corner moves to about 0.4 MHz, still well under 5 MHz.
The bias resistors' share of the output noise rises, which the noise estimate will show when it is built.

Second step
-----------

With the real bias block in place the bench still gave 5.16 us at slow_cold.
The LO gates and the 20 pF source blocks charge from VBLO through the gate resistors and the bias line, about 20 kohm into 56 pF.
The stack current depends exponentially on VBLO, so 2% of current needs VBLO within about half a millivolt.

The LO drop in fd_bias now runs at 40 uA through 4.3 kohm (was 20 uA through 8.5 kohm), the VBLO filter resistor is 0.5 kohm, and the LO gate resistors are 5 kohm.
The RF side keeps 10 kohm, because VBRN sets COM and not the current.
The bench then gives 4.63 us at slow_cold (schematic, `signoff sim signoff/field_doubler.toml startup --corner slow_cold`), for 20 uA more bias current.
