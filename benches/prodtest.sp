field-doubler DC production test through the test controller, against the transient conversion gain
.param prf=-40 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/cells/field_doubler.spice
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/trim.sp
.include $ROOT/benches/include/dut.sp
.include $ROOT/benches/include/prodtest_tester.sp

* FIXED FORMULA CONSTANTS
* Nominal bias resistance of one LO gate (read at tt), LO amplitude at the gates for 0 dBm (cmloop at tt),
* RF step, and one constant for the match, IF pole, buffer gains and the LO pulse shape. The constant is
* centred on the errors at tt, slow_cold and fast_hot with the drawn blocks extracted, and it is the same for every part.
* It and the LO amplitude were set again when the terminations were corrected for their rppd heads.
.param r_nominal=4.91e3 lo_amplitude_nominal=0.437 rf_step=0.02 k_db=-0.89
.csparam r_nominal={r_nominal} rf_step={rf_step} k_db={k_db} logic_threshold={vdd/2}

* LO AND RF SOURCES, SWITCHED ON AFTER THE TEST
* The bench's own LO and RF sources, with both sines starting at t_gain_start.
VLOP slop 0 dc 0 sin(0 {vlo} 450e6 {t_gain_start})
VLON slon 0 dc 0 sin(0 {-vlo} 450e6 {t_gain_start})
RSLOP slop alop 50
RSLON slon alon 50
CBLOP alop lop 20p
CBLON alon lon 20p
VRFP srfp 0 dc 0 sin(0 {vrf} {frf} {t_gain_start})
VRFN srfn 0 dc 0 sin(0 {-vrf} {frf} {t_gain_start})
RSRFP srfp arfp 50
RSRFN srfn arfn 50
CBRFP arfp rfp 20p
CBRFN arfn rfn 20p
VPRF vrfref 0 {vrf}
RPRF vrfref 0 1meg

* TEST CONTROLLER
* Each input has a single threshold, because an edge through X gives Icarus a second posedge.
* The outputs stand for standard-cell drivers on the few fF of fd_testsw's gates.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fd_test_ctrl.vvp"]
.model controller_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model controller_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
ACTRL_IN [clk rst_n sen sdi] [clk_d rst_n_d sen_d sdi_d] controller_in
ACTRL [clk_d rst_n_d sen_d sdi_d] [sns_lo_d sns_rf_d bias_off_d rd_if_d ready_d] controller
ACTRL_OUT [sns_lo_d sns_rf_d bias_off_d rd_if_d ready_d] [snslo snsrf boff rdif ready] controller_out

* TESTER LINES TO THE CONTROLLER AND TEST_EN, 1 KOHM SOURCES
RCLK tester_clk clk 1k
RRST_N tester_rst_n rst_n 1k
RSEN tester_sen sen 1k
RSDI tester_sdi sdi 1k
RTEST_EN tester_test_en ten 1k
RREADY ready 0 1meg

* TESTER VOLTMETERS ON THE BUS
RATBP atbp 0 10meg
CATBP atbp 0 12p
RATBN atbn 0 10meg
CATBN atbn 0 12p

* TESTER SAMPLE-AND-HOLDS
* The pin current is held as 1 V per 10 uA.
BBUS_MEAN bus_mean 0 V=(V(atbp)+V(atbn))/2
BR_DROP r_drop 0 V=V(atbn)-V(lop)
BI_LOP i_lop 0 V=abs(I(VILOP))*1e5
ASH_LO_BIAS track_lo_bias (bus_mean lo_bias_held) hold_switch
ASH_R_DROP track_r (r_drop r_drop_held) hold_switch
ASH_I_LOP track_r (i_lop i_lop_held) hold_switch
ASH_RF_BIAS track_rf_bias (bus_mean rf_bias_held) hold_switch
CSH_LO_BIAS lo_bias_held 0 10p
CSH_R_DROP r_drop_held 0 10p
CSH_I_LOP i_lop_held 0 10p
CSH_RF_BIAS rf_bias_held 0 10p
.model hold_switch aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=100 log=TRUE)

* TESTER ARITHMETIC
BR_RATIO r_ratio 0 V=V(r_drop_held)/max(V(i_lop_held)*1e-5, 1e-9)/r_nominal
BLO_AMPLITUDE lo_amplitude 0 V=lo_amplitude_nominal*sqrt(max(V(r_ratio), 0))

* TESTER FORCING SOURCES ON THE PINS
* Each pin is connected through 10 ohm while its relay is closed, and through 1e12 ohm otherwise.
BFLOP flop 0 V=V(lo_bias_held) + V(lo_swing)*V(lo_amplitude) - 0.1*V(lo_pull)
BFLON vflon 0 V=V(lo_bias_held) - V(lo_swing)*V(lo_amplitude)
BFRFP vfrfp 0 V=V(rf_bias_held) + V(rf_swing)*rf_step/2
BFRFN vfrfn 0 V=V(rf_bias_held) - V(rf_swing)*rf_step/2
VILOP flop vflop 0
ARELAY_LOP relay_lop (vflop lop) relay
ARELAY_LON relay_lon (vflon lon) relay
ARELAY_RFP relay_rf (vfrfp rfp) relay
ARELAY_RFN relay_rf (vfrfn rfn) relay
.model relay aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=10 log=TRUE)
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(atbp) v(atbn) v(ready) v(snslo) v(snsrf) v(boff) v(rdif) v(ifp) v(ifn) v(vrfref) v(lo_bias_held) v(r_drop_held) v(i_lop_held) v(rf_bias_held)

* The RF window is held by truncation-error control at trtol 1, and the 20 ns cap only bounds the DC states.
* On the gain transient alone from the operating point at tt this reads cg_tran_db 0.006 dB above a run
* capped at 20 ps, and a 10 ps cap moves that run by 0.001 dB.
tran 1n $&t_stop 0 20n

* READY AND THE STATE'S CONTROLS AT EVERY READING
let ready_high = v(ready) gt logic_threshold
let sense_lo_set = ready_high*(v(snslo) gt logic_threshold)
let sense_rf_set = ready_high*(v(snsrf) gt logic_threshold)
let measure_set = ready_high*(v(boff) gt logic_threshold)*(v(rdif) gt logic_threshold)
let ready_at_readings = 0
let state_at_readings = 0
foreach time $&t_read_lo_bias $&t_read_r $&t_read_rf_bias $&t_read_if_0_up $&t_read_if_0_down $&t_read_if_1_up $&t_read_if_1_down $&t_read_if_2_up $&t_read_if_2_down
  meas tran ready_level find ready_high at=$time
  let ready_at_readings = ready_at_readings + ready_level
end
foreach time $&t_read_lo_bias $&t_read_r
  meas tran state_level find sense_lo_set at=$time
  let state_at_readings = state_at_readings + state_level
end
meas tran state_level find sense_rf_set at=$&t_read_rf_bias
let state_at_readings = state_at_readings + state_level
foreach time $&t_read_if_0_up $&t_read_if_0_down $&t_read_if_1_up $&t_read_if_1_down $&t_read_if_2_up $&t_read_if_2_down
  meas tran state_level find measure_set at=$time
  let state_at_readings = state_at_readings + state_level
end
echo "ready_at_readings = $&ready_at_readings"
echo "state_at_readings = $&state_at_readings"

* SENSE_LO
meas tran lo_bias find v(lo_bias_held) at=$&t_gain_start
echo "test_lo_bias_v = $&lo_bias"

* RPPD FROM THE PIN CURRENT
* LOP was forced 100 mV below the sensed bias and LON floated, so the bus read the bias end of the
* resistors on LOGN and the reading does not include the bias line's own resistance.
meas tran r_drop find v(r_drop_held) at=$&t_gain_start
meas tran pin_current find v(i_lop_held) at=$&t_gain_start
let r_measured = r_drop/(pin_current*1e-5)
let r_ratio = r_measured/r_nominal
let r_measured_kohm = r_measured/1e3
echo "test_r_bias_kohm = $&r_measured_kohm"
echo "test_r_ratio = $&r_ratio"

* SENSE_RF
meas tran rf_bias find v(rf_bias_held) at=$&t_gain_start
echo "test_rf_bias_v = $&rf_bias"

* MEASURE, LO AT ZERO AND BOTH PEAKS, RF STEPPED BOTH WAYS
* states 0, 1 and 2 are the LO at zero, at its positive peak and at its negative peak
let bus = v(atbp) - v(atbn)
meas tran if_0_up find bus at=$&t_read_if_0_up
meas tran if_0_down find bus at=$&t_read_if_0_down
meas tran if_1_up find bus at=$&t_read_if_1_up
meas tran if_1_down find bus at=$&t_read_if_1_down
meas tran if_2_up find bus at=$&t_read_if_2_up
meas tran if_2_down find bus at=$&t_read_if_2_down
let gain_0 = abs(if_0_up - if_0_down)/rf_step
let gain_1 = abs(if_1_up - if_1_down)/rf_step
let gain_2 = abs(if_2_up - if_2_down)/rf_step
echo "test_gain_0 = $&gain_0"
echo "test_gain_1 = $&gain_1"
echo "test_gain_2 = $&gain_2"
let curvature = (gain_1 + gain_2)/2 - gain_0
let cg_pred = k_db + 20*log10(curvature/4) + 10*log10(r_ratio)
echo "cg_pred_db = $&cg_pred"

* TRANSIENT CONVERSION GAIN IN NORMAL OPERATION
let window_start = t_gain_start + 400e-9
let vif = v(ifp) - v(ifn)
let cif = vif*cos(2*pi*5e6*time)
let sif = vif*sin(2*pi*5e6*time)
meas tran ci integ cif from=$&window_start to=$&t_stop
meas tran si integ sif from=$&window_start to=$&t_stop
let cg_tran = 20*log10(2/200n*sqrt(ci^2 + si^2)/v(vrfref)[0])
echo "cg_tran_db = $&cg_tran"
let cg_error = abs(cg_tran - cg_pred)
echo "cg_error_db = $&cg_error"

* A reading taken outside its state, or before READY, voids the run.
if ready_at_readings < readings or state_at_readings < readings
  echo "Error: a reading was taken while READY was low or the controller had not set its state"
end
.endc
.end
