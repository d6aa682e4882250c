fd_trim block bench, shift at trim code 01
.option num_threads=1
.include $ROOT/cells/fd_bias.spice
.include $ROOT/benches/include/trim.sp

* SUPPLY AND REFERENCE
VSUP vdd 0 dc {vdd} pwl(0 0 1u {vdd})
IREF vdd ibias 10u
RREF vdd ibias 10meg                ; output resistance of the reference
XBIAS vdd 0 ibias vblo vbrn vbuf vsink vtr vbufq fd_bias

XDUT vdd 0 xcm tap trim0 trim1 vtr fd_trim

* PMOS PAIR AND LOADS
* The PMOS pair's loop holds TAP at 0.4 V through about 300 ohm, its inverse transconductance,
* and delivers the bleed at the IF nodes. Its current is therefore injected at the IF common mode
* and not at TAP, so all of the bleed crosses R_shift as it does in the core.
VTAPSET tapset 0 0.4
GLOOP 0 ifcm tapset tap {1/300}
VSENSE ifcm load 0
XRLP load xcm 0 rppd w=1u l=20u
XRLN load xcm 0 rppd w=1u l=20u

.control
save v(xcm) v(tap) v(vtr) i(VSENSE)
tran 10n 8u 0 50n
let shift_wave = v(xcm) - v(tap)
let bleed_wave = i(VSENSE)*1e6

* LEVELS AFTER THE RAMP
let shift = 1e9
meas tran shift avg shift_wave from=7u to=8u > /dev/null
if shift < 1e8
  echo "shift_v = $&shift"
else
  echo "error: shift not measured"
end
let bleed = 1e9
meas tran bleed avg bleed_wave from=7u to=8u > /dev/null
if bleed < 1e8
  echo "bleed_ua = $&bleed"
end
let tap_level = 1e9
meas tran tap_level avg v(tap) from=7u to=8u > /dev/null
if tap_level < 1e8
  echo "tap_v = $&tap_level"
end
let vtr_level = 1e9
meas tran vtr_level avg v(vtr) from=7u to=8u > /dev/null
if vtr_level < 1e8
  echo "vtr_v = $&vtr_level"
end
.endc
.end
