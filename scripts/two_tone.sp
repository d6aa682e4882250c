field-doubler two-tone intermodulation, 905 and 906 MHz
* Keep prf equal to tone_dbm in the control section.
.param prf=-30 plo=0 frf=905e6 frf2=906e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/cells/field_doubler.spice
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/lo_source.sp
.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/test_idle.sp
.include $ROOT/benches/include/trim.sp
.include $ROOT/benches/include/dut.sp
VPRF vrfref 0 {vrf}
RPRF vrfref 0 1meg

* TWO RF TONES, EACH AT PRF, 50 OHM A LEG
VRFP1 srfp srfp2 dc 0 sin(0 {vrf} {frf})
VRFP2 srfp2 0 dc 0 sin(0 {vrf} {frf2})
VRFN1 srfn srfn2 dc 0 sin(0 {-vrf} {frf})
VRFN2 srfn2 0 dc 0 sin(0 {-vrf} {frf2})
RSRFP srfp arfp 50
RSRFN srfn arfn 50
CBRFP arfp rfp 20p
CBRFN arfn rfn 20p
.option method=gear reltol=1e-4

.control
set num_threads=1
set tone_dbm = -30
save v(vrfref) v(ifp) v(ifn)

* 1 US WINDOW HOLDS WHOLE PERIODS OF 4, 5, 6 AND 7 MHZ
tran 20p 1400n 400n
let vif = v(ifp) - v(ifn)
foreach frequency 4 5 6 7
  let c = vif*cos(2*pi*$frequency*1e6*time)
  let s = vif*sin(2*pi*$frequency*1e6*time)
  meas tran ci integ c from=400n to=1400n
  meas tran si integ s from=400n to=1400n
  let amplitude = 2/1u*sqrt(ci^2 + si^2)
  set tone_$frequency = "$&amplitude"
  echo "tone_mhz_$frequency = $&amplitude"
end
let gain = 20*log10($tone_5/v(vrfref)[0])
echo "two_tone_gain_db = $&gain"
let low_side = $tone_dbm + 10*log10($tone_5/$tone_4)
let high_side = $tone_dbm + 10*log10($tone_6/$tone_7)
echo "iip3_low_dbm = $&low_side"
echo "iip3_high_dbm = $&high_side"
.endc
.end
