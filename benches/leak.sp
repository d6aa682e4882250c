field-doubler 2f_LO leakage into the RF source
.param prf=-300 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/benches/include/normal.sp
.include $ROOT/benches/include/dut.sp
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(srfp) v(arfp) v(srfn) v(arfn)
tran 20p 600n 200n

* 900 MHZ PHASORS ACROSS EACH 50 OHM SOURCE LEG
let w = 2*pi*900e6
let vp = v(srfp) - v(arfp)
let vn = v(srfn) - v(arfn)
let cpc = vp*cos(w*time)
let cps = vp*sin(w*time)
let cnc = vn*cos(w*time)
let cns = vn*sin(w*time)
meas tran pc integ cpc from=400n to=600n
meas tran ps integ cps from=400n to=600n
meas tran nc integ cnc from=400n to=600n
meas tran ns integ cns from=400n to=600n
let scale = 2/200n
let power_p = (scale^2)*(pc^2 + ps^2)/100
let power_n = (scale^2)*(nc^2 + ns^2)/100
let power_cm = 2*(scale^2)*(((pc + nc)/2)^2 + ((ps + ns)/2)^2)/100
let power_dm = 2*(scale^2)*(((pc - nc)/2)^2 + ((ps - ns)/2)^2)/100
let total_dbm = 10*log10((power_p + power_n)/1e-3)
let cm_dbm = 10*log10(power_cm/1e-3)
let dm_dbm = 10*log10(power_dm/1e-3)
echo "lo2_rf_dbm = $&total_dbm"
echo "lo2_rf_cm_dbm = $&cm_dbm"
echo "lo2_rf_dm_dbm = $&dm_dbm"
.endc
.end
