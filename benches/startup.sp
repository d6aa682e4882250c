field-doubler start-up after a 1 us supply ramp
.param prf=-300 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/cells/field_doubler.spice
.include $ROOT/benches/include/rf_source.sp
.include $ROOT/benches/include/lo_source.sp
.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/trim.sp
.include $ROOT/benches/include/dut.sp

* SUPPLY RAMP, 10 UA REFERENCE ALREADY FLOWING
VDD vdd 0 pwl(0 0 1u {vdd})
IREF vdd ibias 10u

* TEST CONTROLS HIGH, TEST_EN LOW
RTEST_EN ten 0 1k
RSNS_LO snslo vdd 1k
RSNS_RF snsrf vdd 1k
RBIAS_OFF boff vdd 1k
RRD_IF rdif vdd 1k
RATBP atbp 0 10meg
RATBN atbn 0 10meg

* OBSERVATION FILTERS
* Supply current and IF common mode are averaged over 20 ns so that the LO pulses do not count as unsettled.
BOBSI obsi_in 0 V = -i(vdd)
ROBSI obsi_in obsi 1k
COBSI obsi 0 20p
BOBSC obsc_in 0 V = (v(xdut.xtop.ifmp) + v(xdut.xtop.ifmn))/2
ROBSC obsc_in obsc 1k
COBSC obsc 0 20p
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(obsi) v(obsc)
tran 10n 8u 0 60p uic
let level = 0.9*v(vdd)[length(v(vdd))-1]
meas tran t_vdd90 when v(vdd)=level rise=1
let t90 = t_vdd90*1e6
echo "t_vdd90_us = $&t90"
linearize v(obsi) v(obsc)
wrdata startup.txt v(obsi) v(obsc)
.endc
.end
