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

* WATCHED NODES
* Each node goes through the same 20 ns filter. The gate pairs are averaged, so the LO and RF drive cancels.
BWVBLO wvblo_in 0 V = v(xdut.xtop.vblo)
RWVBLO wvblo_in wvblo 1k
CWVBLO wvblo 0 20p
BWLOG wlog_in 0 V = (v(xdut.xtop.logp) + v(xdut.xtop.logn))/2
RWLOG wlog_in wlog 1k
CWLOG wlog 0 20p
BWVBRN wvbrn_in 0 V = v(xdut.xtop.vbrn)
RWVBRN wvbrn_in wvbrn 1k
CWVBRN wvbrn 0 20p
BWRFG wrfg_in 0 V = (v(xdut.xtop.rfgp) + v(xdut.xtop.rfgn))/2
RWRFG wrfg_in wrfg 1k
CWRFG wrfg 0 20p
BWCOM wcom_in 0 V = v(xdut.xtop.xcore.com)
RWCOM wcom_in wcom 1k
CWCOM wcom 0 20p
BWVBUF wvbuf_in 0 V = v(xdut.xtop.vbuf)
RWVBUF wvbuf_in wvbuf 1k
CWVBUF wvbuf 0 20p
BWBUFG wbufg_in 0 V = (v(xdut.xtop.xbuf.gp) + v(xdut.xtop.xbuf.gn))/2
RWBUFG wbufg_in wbufg 1k
CWBUFG wbufg 0 20p
BWTAP wtap_in 0 V = v(xdut.tap)
RWTAP wtap_in wtap 1k
CWTAP wtap 0 20p
BWXCM wxcm_in 0 V = v(xdut.xtop.xcm)
RWXCM wxcm_in wxcm 1k
CWXCM wxcm 0 20p
BWVTR wvtr_in 0 V = v(xdut.xtop.vtr)
RWVTR wvtr_in wvtr 1k
CWVTR wvtr 0 20p
* At slow_cold, reltol 3e-4 gave the same settle_us (2.37 us) and a final supply current 0.1% off
* the run at 1e-4, in two thirds of the time; 1e-3 put that current 0.5% off, a quarter of the band.
.option method=gear reltol=3e-4

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(obsi) v(obsc) v(wvblo) v(wlog) v(wvbrn) v(wrfg) v(wcom) v(wvbuf) v(wbufg) v(wtap) v(wxcm) v(wvtr)
* A 6 us record and a 100 ps step gave 2.37 us at slow_cold on the extracted core, against 2.40 us
* with 8 us and 60 ps on the schematic, for far less run time. The row is judged on 20 ns
* averages, so the step only has to follow the LO.
tran 10n 6u 0 100p uic
let level = 0.9*v(vdd)[length(v(vdd))-1]
meas tran t_vdd90 when v(vdd)=level rise=1
let t90 = t_vdd90*1e6
echo "t_vdd90_us = $&t90"
linearize v(obsi) v(obsc) v(wvblo) v(wlog) v(wvbrn) v(wrfg) v(wcom) v(wvbuf) v(wbufg) v(wtap) v(wxcm) v(wvtr)
wrdata startup.txt v(obsi) v(obsc)
wrdata node_vblo.txt v(wvblo)
wrdata node_lo_gates.txt v(wlog)
wrdata node_vbrn.txt v(wvbrn)
wrdata node_rf_gates.txt v(wrfg)
wrdata node_com.txt v(wcom)
wrdata node_vbuf.txt v(wvbuf)
wrdata node_buffer_gates.txt v(wbufg)
wrdata node_tap.txt v(wtap)
wrdata node_xcm.txt v(wxcm)
wrdata node_vtr.txt v(wvtr)
.endc
.end
