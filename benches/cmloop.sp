field-doubler common-mode loop gain at LO rest and crest
.param prf=-300 plo=0 frf=905e6 acv=0 aci=0 rforce=1e12 vforcep=0 vforcen=0
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/benches/include/normal.sp
XDUT vdd 0 rfp rfn lop lon ifp ifn ibias trim0 trim1 ten snslo snsrf boff rdif atbp atbn tap pb field_doubler_open

* LOOP PROBE BETWEEN TAP AND THE PMOS SELF-BIAS RESISTORS
VINJ pb tap dc 0 ac {acv}
IINJ 0 tap dc 0 ac {aci}

* LO CREST FORCING
* Off at 1e12 ohm. At the crest the tester-like sources hold the pins, and so the gates, at the LO peak.
VFORCEP vforcep 0 {vforcep}
VFORCEN vforcen 0 {vforcen}
RFORCEP vforcep lop {rforce}
RFORCEN vforcen lon {rforce}
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
save v(xdut.logp) v(xdut.logn) v(pb) v(tap) i(vinj)

* LO AMPLITUDE AT THE GATE
tran 20p 100n 60n
meas tran lo_mean avg v(xdut.logp) from=60n to=100n
meas tran lo_peak max v(xdut.logp) from=60n to=100n
let swing = lo_peak - lo_mean
echo "lo_gate_amplitude_v = $&swing"
let high = lo_mean + swing
let low = lo_mean - swing
set gate_high = "$&high"
set gate_low = "$&low"

* LO AT REST
alterparam acv=1
alterparam aci=0
reset
ac dec 20 1e4 3e9
wrdata loop_rest_v.txt v(pb) v(tap)
alterparam acv=0
alterparam aci=1
reset
ac dec 20 1e4 3e9
wrdata loop_rest_i.txt i(vinj)

* LO AT ITS CREST
alterparam vforcep = $gate_high
alterparam vforcen = $gate_low
alterparam rforce=1
alterparam acv=0
alterparam aci=0
reset
op
let gate_p = v(xdut.logp)
echo "crest_gate_v = $&gate_p"
alterparam acv=1
reset
ac dec 20 1e4 3e9
wrdata loop_crest_v.txt v(pb) v(tap)
alterparam acv=0
alterparam aci=1
reset
ac dec 20 1e4 3e9
wrdata loop_crest_i.txt i(vinj)
.endc
.end
