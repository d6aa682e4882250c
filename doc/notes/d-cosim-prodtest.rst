Controller in ngspice through d_cosim
=====================================

Symptom
-------

The first co-simulation of a small counter through d_cosim and Icarus counted on both the rising and the falling edge of the clock, and a second analysis in the same deck never returned.

Cause
-----

- The adc_bridge had a band between in_low and in_high. Every edge passed through X, and Verilog counts 0 to X and X to 1 as two rising edges.
- Icarus runs inside ngspice as a coroutine that cannot be started a second time, so a `reset` and a second `tran` in one deck hang.
  `stop when` and `resume` are not honoured either while d_cosim is in the circuit.

Fix
---

- Every adc_bridge in front of the controller has in_low equal to in_high, at half the supply.
- The production-test bench is one transient. The DC test states run first with the controller clocked, the tester holds its readings in track-and-hold stages of its own, and the 600 ns gain measurement in normal operation follows in the same run.
- The tester holds the clock low whenever the controller is not counting, because each clock cycle costs about 22 time steps.
- The RF window relies on ngspice's truncation-error control at trtol 1, which ngspice sets itself when XSPICE devices are present. On the gain transient alone it reads 0.006 dB above a run capped at 20 ps.
