field-doubler DC production test against the transient conversion gain
.param prf=-40 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/cells/field_doubler.spice
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/rf_source.sp
.include $ROOT/benches/include/lo_source.sp
.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/trim.sp
.include $ROOT/benches/include/dut.sp
VPRF vrfref 0 {vrf}
RPRF vrfref 0 1meg

* TEST CONTROLS FROM THE TESTER, 1 KOHM SOURCES
.param test_en=0 sns_lo=0 sns_rf=0 bias_off=0 rd_if=0
VTEN vten 0 {vdd*test_en}
VSNSLO vsnslo 0 {vdd*sns_lo}
VSNSRF vsnsrf 0 {vdd*sns_rf}
VBOFF vboff 0 {vdd*bias_off}
VRDIF vrdif 0 {vdd*rd_if}
RTEST_EN vten ten 1k
RSNS_LO vsnslo snslo 1k
RSNS_RF vsnsrf snsrf 1k
RBIAS_OFF vboff boff 1k
RRD_IF vrdif rdif 1k

* TESTER VOLTMETERS ON THE BUS
RATBP atbp 0 10meg
CATBP atbp 0 12p
RATBN atbn 0 10meg
CATBN atbn 0 12p

* TESTER FORCING SOURCES ON THE PINS
* Each is connected through 10 ohm when its switch parameter is 1, and through 1e12 ohm otherwise.
.param force_lo=0 force_lo_p=0 force_rf=0 vlop_force=0 vlon_force=0 vrfp_force=0 vrfn_force=0
VFLOP vflop 0 {vlop_force}
VFLON vflon 0 {vlon_force}
VFRFP vfrfp 0 {vrfp_force}
VFRFN vfrfn 0 {vrfn_force}
RFLOP vflop lop {10 + (1-max(force_lo,force_lo_p))*1e12}
RFLON vflon lon {10 + (1-force_lo)*1e12}
RFRFP vfrfp rfp {10 + (1-force_rf)*1e12}
RFRFN vfrfn rfn {10 + (1-force_rf)*1e12}
.option method=gear reltol=1e-4

.control
set num_threads=1

* FIXED FORMULA CONSTANTS
* Nominal bias resistance of one LO gate (read at tt), LO amplitude at the gates for 0 dBm (cmloop at tt),
* RF step, and one constant for the match, IF pole, buffer gains and the LO pulse shape. The constant was
* set once so that the schematic errors at tt, slow_cold and fast_hot are centred, and it is the same for every part.
* Vectors do not outlive their analysis, so every result is kept in a variable.
set r_nominal = 4.91e3
set lo_amplitude_nominal = 0.473
set rf_step = 0.02
set k_db = -0.09

* SENSE_LO
alterparam test_en=1
alterparam sns_lo=1
reset
op
let lo_bias = (v(atbp) + v(atbn))/2
set lo_bias = "$&lo_bias"
echo "test_lo_bias_v = $lo_bias"

* RPPD FROM THE PIN CURRENT
* LOP is forced 100 mV below the sensed bias and LON floats, so the bus reads the bias end of the
* resistors on LOGN and the reading does not include the bias line's own resistance.
let lo_low = $lo_bias - 0.1
set lo_low = "$&lo_low"
alterparam vlop_force = $lo_low
alterparam force_lo_p=1
reset
op
let pin_current = (v(vflop) - v(lop))/10
let r_measured = (v(atbn) - v(lop))/abs(pin_current)
let r_ratio = r_measured/$r_nominal
set r_ratio = "$&r_ratio"
let r_measured_kohm = r_measured/1e3
echo "test_r_bias_kohm = $&r_measured_kohm"
echo "test_r_ratio = $r_ratio"
alterparam force_lo_p=0
alterparam sns_lo=0

* SENSE_RF
alterparam sns_rf=1
reset
op
let rf_bias = (v(atbp) + v(atbn))/2
set rf_bias = "$&rf_bias"
echo "test_rf_bias_v = $rf_bias"
alterparam sns_rf=0

* MEASURE, LO AT ZERO AND BOTH PEAKS, RF STEPPED BOTH WAYS
alterparam bias_off=1
alterparam rd_if=1
alterparam force_lo=1
alterparam force_rf=1
let lo_amplitude = $lo_amplitude_nominal*sqrt($r_ratio)
let lo_high = $lo_bias + lo_amplitude
let lo_low = $lo_bias - lo_amplitude
let rf_high = $rf_bias + $rf_step/2
let rf_low = $rf_bias - $rf_step/2
set lo_high = "$&lo_high"
set lo_low = "$&lo_low"
set rf_high = "$&rf_high"
set rf_low = "$&rf_low"
foreach lo_state 0 1 2
  if $lo_state = 0
    alterparam vlop_force = $lo_bias
    alterparam vlon_force = $lo_bias
  end
  if $lo_state = 1
    alterparam vlop_force = $lo_high
    alterparam vlon_force = $lo_low
  end
  if $lo_state = 2
    alterparam vlop_force = $lo_low
    alterparam vlon_force = $lo_high
  end
  alterparam vrfp_force = $rf_high
  alterparam vrfn_force = $rf_low
  reset
  op
  let if_up = v(atbp) - v(atbn)
  set if_up = "$&if_up"
  alterparam vrfp_force = $rf_low
  alterparam vrfn_force = $rf_high
  reset
  op
  let gain_state = abs($if_up - (v(atbp) - v(atbn)))/$rf_step
  set gain_$lo_state = "$&gain_state"
  echo "test_gain_$lo_state = $&gain_state"
end
* states 0, 1 and 2 are the LO at zero, at its positive peak and at its negative peak
let curvature = ($gain_1 + $gain_2)/2 - $gain_0
let cg_pred = $k_db + 20*log10(curvature/4) + 10*log10($r_ratio)
set cg_pred = "$&cg_pred"
echo "cg_pred_db = $cg_pred"

* TRANSIENT CONVERSION GAIN IN NORMAL OPERATION
alterparam test_en=0
alterparam bias_off=0
alterparam rd_if=0
alterparam force_lo=0
alterparam force_rf=0
reset
save v(vrfref) v(ifp) v(ifn)
tran 20p 600n 200n
let vif = v(ifp) - v(ifn)
let cif = vif*cos(2*pi*5e6*time)
let sif = vif*sin(2*pi*5e6*time)
meas tran ci integ cif from=400n to=600n
meas tran si integ sif from=400n to=600n
let cg_tran = 20*log10(2/200n*sqrt(ci^2 + si^2)/v(vrfref)[0])
echo "cg_tran_db = $&cg_tran"
let cg_error = abs(cg_tran - $cg_pred)
echo "cg_error_db = $&cg_error"
.endc
.end
