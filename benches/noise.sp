field-doubler double-sideband noise figure estimate from .noise at LO states
.param prf=-40 plo=0 frf=905e6 rforce=1e12 vforcep=0 vforcen=0
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/benches/include/normal.sp
.include $ROOT/benches/include/dut.sp
VPRF vrfref 0 dc {vrf} ac 1
RPRF vrfref 0 1meg

* LO STATE FORCING, OFF AT 1E12 OHM
VFORCEP vforcep 0 {vforcep}
VFORCEN vforcen 0 {vforcen}
RFORCEP vforcep lop {rforce}
RFORCEN vforcen lon {rforce}
.option method=gear reltol=1e-4
.option sparse                      ; ngspice has no noise analysis with KLU, which the configuration sets

.control
set num_threads=1
save v(vrfref) v(ifp) v(ifn) v(xdut.xtop.logp)

* CONVERSION GAIN AND LO SWING FROM ONE TRANSIENT
tran 20p 600n 200n
let vif = v(ifp) - v(ifn)
let cif = vif*cos(2*pi*5e6*time)
let sif = vif*sin(2*pi*5e6*time)
meas tran ci integ cif from=400n to=600n
meas tran si integ sif from=400n to=600n
let gc = 20*log10(2/200n*sqrt(ci^2 + si^2)/v(vrfref)[0])
echo "noise_cg_db = $&gc"
meas tran lo_mean avg v(xdut.xtop.logp) from=400n to=600n
meas tran lo_peak max v(xdut.xtop.logp) from=400n to=600n
set lo_mean = "$&lo_mean"
let swing = lo_peak - lo_mean
set lo_swing = "$&swing"

* LO STATES AT 7.5 TO 82.5 DEGREES, ONE SIXTH OF A QUARTER PERIOD EACH
* Output noise at 5 MHz and RF-band noise at the gates are written a state a file for the post step.
alterparam rforce=1
foreach state 0 1 2 3 4 5
  let angle = (7.5 + 15*$state)*pi/180
  let high = $lo_mean + $lo_swing*cos(angle)
  let low = $lo_mean - $lo_swing*cos(angle)
  set gate_high = "$&high"
  set gate_low = "$&low"
  alterparam vforcep = $gate_high
  alterparam vforcen = $gate_low
  reset
  noise v(ifp,ifn) VPRF lin 1 5e6 5e6 1
  print all > noise_if_$state
  noise v(xdut.xtop.rfgp,xdut.xtop.rfgn) VPRF lin 1 905e6 905e6 1
  print all > noise_rf_$state
end
.endc
.end
