fd_trim bleed of each code with TAP held at 0.39 V
.include $ROOT/cells/fd_bias.spice
.include $ROOT/cells/fd_trim.spice
VDD vdd 0 {vdd}
IREF vdd ibias 10u
XBIAS vdd 0 ibias vblo vbrn vbuf vsink vtr vbufq fd_bias

* ONE TRIM BLOCK A CODE, SHIFT RESISTOR SHORTED, TAP HELD
VTAP00 tap00 0 0.39
VTAP01 tap01 0 0.39
VTAP10 tap10 0 0.39
VTAP11 tap11 0 0.39
XTRIM00 vdd 0 tap00 tap00 0 0 vtr fd_trim
XTRIM01 vdd 0 tap01 tap01 vdd 0 vtr fd_trim
XTRIM10 vdd 0 tap10 tap10 0 vdd vtr fd_trim
XTRIM11 vdd 0 tap11 tap11 vdd vdd vtr fd_trim
.control
set num_threads=1
op
foreach code 00 01 10 11
  let bleed = -i(VTAP$code)*1e6
  echo "bleed_ua_code$code = $&bleed"
end
.endc
.end
