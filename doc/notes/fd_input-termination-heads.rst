Gate terminations high by their rppd heads
==========================================

Symptom
-------

The first run of the drawn fd_input_rf and fd_input_lo against their own rows missed.
The real part at one gate was 333 / 362 / 304 ohm on the RF cell at 905 MHz (tt / slow_cold / fast_hot), against 245 to 350 ohm, and 278 / 301 / 254 ohm on the LO cell at 450 MHz, against 210 to 265 ohm.
The layouts were DRC-clean and LVS-matched, so the drawn cells matched their schematics.

Cause
-----

The termination lengths were set from the rppd sheet resistance alone.
The kit's rppd adds about 17.5 ohm of head resistance at each end of a 2 um wide body, so the RF termination came out near 346 ohm in place of the planned 293 ohm, and the LO termination near 290 ohm in place of 250 ohm.
The RF match had been tuned on the bench around this error (see the note on RF match gain lost to the PMOS coupling branch), so every row still held, but the gate resistance sat at the top of the band and left the rppd corners no room.

Fix
---

The RF termination is now l=2.1u and the LO termination l=1.65u (w=2u), giving 297 / 323 / 272 ohm and 237 / 257 / 217 ohm, inside both rows at every corner (`signoff run signoff/fd_input_rf.toml` and `fd_input_lo.toml`, extracted).

The lower gate resistances cost gain, because the matches now transform to less resistance and the LO swing at the gates is smaller.
With fd_core, fd_input_rf, fd_input_lo and fd_trim extracted, conv gives 11.15 dB at tt and 8.63 dB at fast_hot (12.34 and 10.0 dB before), and the stack current at tt falls from 0.509 to 0.450 mA.

The production-test formula carries the match gain and the LO amplitude at the gates as constants, so both were set again:

- The LO amplitude at the gates for 0 dBm is 0.437 V at tt, read from cmloop (`lo_gate_amplitude_v`, was 0.473 V).
- With that amplitude and the old constant, prodtest over-predicted by 0.79 / 0.25 / 1.35 dB (tt / slow_cold / fast_hot), since the constant still held the old match gain.
- The constant is centred on those errors as before, -0.89 dB in place of -0.09 dB, which leaves them within plus and minus 0.55 dB.
