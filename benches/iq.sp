field-doubler I/Q pair, gain, phase and 2f_LO leakage at -40 dBm
.param prf=-40 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.param window_start=400n window_stop=600n
VPRF vrfref 0 {vrf}
RPRF vrfref 0 1meg
.include $ROOT/benches/include/iq_normal.sp
.include $ROOT/benches/include/iq_dut.sp
* On two tt samples against reltol 1e-4 and a 20 ps step, reltol 1e-3 and a 50 ps step moved the imbalance
* by 0.001 dB, the phase by 0.003 degree and the image rejection by 0.08 dB, the gains by 0.07 dB and the
* leakage by 0.26 dB, at half the time. A 100 ps step moved the gains by 0.55 dB.
.option method=gear reltol=1e-3
* The window holds whole 5 MHz periods, so the 905 MHz drive drops out of the 900 MHz phasors. A window
* of 200 to 400 ns read the phase 0.9 degree lower on the same samples, so the window stays here.
.csparam window_start={window_start} window_stop={window_stop}

.control
set num_threads=1
set wr_singlescale
save v(vrfref) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd) v(vdd) v(xdut.xtop.vddci) v(xdut.xtop.vddcq) v(srfp) v(arfp) v(srfn) v(arfn)
tran 50p $&window_stop $&window_start
let start_ns = window_start*1e9
let stop_ns = window_stop*1e9
let vsource = v(vrfref)[0]
echo "window_start_ns = $&start_ns"
echo "window_stop_ns = $&stop_ns"
echo "rf_source_v = $&vsource"

* POWER AND STACK CURRENTS
meas tran idd avg i(vdd) from=$&window_start to=$&window_stop
meas tran vsupply avg v(vdd) from=$&window_start to=$&window_stop
let pw = -idd*vsupply*1e3
echo "power_mw = $&pw"
let strap_i = v(vdd) - v(xdut.xtop.vddci)
let strap_q = v(vdd) - v(xdut.xtop.vddcq)
meas tran stack_i avg strap_i from=$&window_start to=$&window_stop
meas tran stack_q avg strap_q from=$&window_start to=$&window_stop
let stack_i_ma = stack_i*1e3
let stack_q_ma = stack_q*1e3
echo "stack_i_ma = $&stack_i_ma"
echo "stack_q_ma = $&stack_q_ma"

* 900 MHZ PHASORS ACROSS EACH 50 OHM SOURCE LEG
let w = 2*pi*900e6
let vp = v(srfp) - v(arfp)
let vn = v(srfn) - v(arfn)
let cpc = vp*cos(w*time)
let cps = vp*sin(w*time)
let cnc = vn*cos(w*time)
let cns = vn*sin(w*time)
meas tran pc integ cpc from=$&window_start to=$&window_stop
meas tran ps integ cps from=$&window_start to=$&window_stop
meas tran nc integ cnc from=$&window_start to=$&window_stop
meas tran ns integ cns from=$&window_start to=$&window_stop
let scale = 2/(window_stop - window_start)
let power_p = (scale^2)*(pc^2 + ps^2)/100
let power_n = (scale^2)*(nc^2 + ns^2)/100
let total_dbm = 10*log10((power_p + power_n)/1e-3)
echo "lo2_rf_dbm = $&total_dbm"

* IF RECORD OF BOTH CHANNELS
* The fit in benches/measure.py reads it on an even grid.
linearize v(ifip) v(ifin) v(ifqp) v(ifqn)
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
wrdata iq_window.txt vi vq
.endc
.end
