* SUPPLY WITH OPTIONAL RIPPLE, 2 MHZ UNLESS SET, AND REFERENCE CURRENT
.param vripple=0 fripple=2e6
VDD vdd 0 dc {vdd} sin({vdd} {vripple} {fripple})
IREF vdd ibias 10u
