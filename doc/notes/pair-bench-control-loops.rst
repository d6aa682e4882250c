Two control-language slips in the pair's benches
================================================

Symptom
-------

On their first run at tt the pair's CM loop bench gave no phase margin (signoff: "vector rest is not available",
"vector crest is not available"), and the compression bench wrote one file named iq_m with the error
"level.txt: no such variable", so its post step found no record of any level.

Cause
-----

- iq_cmloop compared the loop's string variable with ``if $state = crest``. ngspice's ``if`` evaluates vector
  expressions, so it looked for vectors named rest and crest; the crest forcing never went on and both passes ran
  at the LO's rest.
- iq_p1db wrote ``wrdata iq_m$level.txt``, which ngspice reads as the variable ``level.txt``.

Fix
---

- The forcing is switched on by a numeric vector, ``forced``, set to 1 at the end of the first pass.
  The rerun at tt gives 78.6 degrees at rest and 88.2 degrees at the crest for each core, as the single mixer
  (`signoff sim signoff/field_doubler_iq.toml iq_cmloop --corner tt`).
- The file name is ``iq_m{$level}.txt``, the braces closing the variable as in iq_cmloop's loop files.
  Both benches then ran at every corner in the pair's recorded sign-off (runs/field_doubler_iq_signoff.txt).
