* TRIM CODE CHOSEN AT TT
* Code 01 (TRIM1 low, TRIM0 high) is used at every corner and in every bench.
.param trim0_level=1 trim1_level=0
VTRIM0 vtrim0 0 {vdd*trim0_level}
VTRIM1 vtrim1 0 {vdd*trim1_level}
RTRIM0 vtrim0 trim0 1k
RTRIM1 vtrim1 trim1 1k
