* SUPPLY WITH OPTIONAL 2 MHZ RIPPLE, AND REFERENCE CURRENT
.param vripple=0
VDD vdd 0 dc {vdd} sin({vdd} {vripple} 2e6)
IREF vdd ibias 10u
