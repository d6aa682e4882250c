Kit generators that did not give a clean fd_core
================================================

Symptom
-------

Three parts of the first drawing of fd_core did not come out of the kit's Magic generators as needed:

- The rppd generator's bar contacts broke the contact rule CntB.h1.
- The cap_cmim generator stops at 30 um a side, so the 42 um IF common-mode capacitors (2.6 pF each) could not be drawn.
- Magic writes rppd without the EXTBlock layer (111/0), so the kit's deck reads the resistor bodies as P+ diffusion.

Cause
-----

These are limits of the generators and of Magic's GDS output on this kit, not of the rules.
The kit's KLayout deck accepts a 42 um MIM.

Fix
---

- Every rppd is drawn with square contacts (bar 0).
- layout/fd_core.tcl raises the generator's size limit for the two 42 um MIMs alone.
- layout/add_extblock.py puts EXTBlock over every pSD area that a PolyRes marker touches, as a step of `make layout`.

The drawn core then shows no DRC error in the kit's deck and matches its schematic (`signoff run signoff/fd_core.toml` in the CI run).
