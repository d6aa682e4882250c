field-doubler I/Q pair, start-up after a 1 us supply ramp
.param prf=-300 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/cells/fd_iq.spice
.include $ROOT/benches/include/rf_source.sp
.include $ROOT/benches/include/iq_sources.sp
.include $ROOT/benches/include/trim.sp
.include $ROOT/benches/include/iq_dut.sp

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
RATBQP atbqp 0 10meg
RATBQN atbqn 0 10meg

* OBSERVATION FILTERS
* Supply current and each IF common mode are averaged over 20 ns, so that the LO pulses do not count as unsettled.
BOBSI obsi_in 0 V = -i(vdd)
ROBSI obsi_in obsi 1k
COBSI obsi 0 20p
BOBSCI obsci_in 0 V = (v(xdut.xtop.ifmip) + v(xdut.xtop.ifmin))/2
ROBSCI obsci_in obsci 1k
COBSCI obsci 0 20p
BOBSCQ obscq_in 0 V = (v(xdut.xtop.ifmqp) + v(xdut.xtop.ifmqn))/2
ROBSCQ obscq_in obscq 1k
COBSCQ obscq 0 20p

* WATCHED NODES
* Each node goes through the same 20 ns filter. The gate pairs are averaged, so the LO and RF drive cancels.
BW_VBLO w_vblo_in 0 V = v(xdut.xtop.vblo)
RW_VBLO w_vblo_in w_vblo 1k
CW_VBLO w_vblo 0 20p
BW_VBRN w_vbrn_in 0 V = v(xdut.xtop.vbrn)
RW_VBRN w_vbrn_in w_vbrn 1k
CW_VBRN w_vbrn 0 20p
BW_RF_GATES w_rf_gates_in 0 V = (v(xdut.xtop.rfgp) + v(xdut.xtop.rfgn))/2
RW_RF_GATES w_rf_gates_in w_rf_gates 1k
CW_RF_GATES w_rf_gates 0 20p
BW_VTR w_vtr_in 0 V = v(xdut.xtop.vtr)
RW_VTR w_vtr_in w_vtr 1k
CW_VTR w_vtr 0 20p
BW_LO_GATES_I w_lo_gates_i_in 0 V = (v(xdut.xtop.logip) + v(xdut.xtop.login))/2
RW_LO_GATES_I w_lo_gates_i_in w_lo_gates_i 1k
CW_LO_GATES_I w_lo_gates_i 0 20p
BW_COM_I w_com_i_in 0 V = v(xdut.xtop.xcorei.com)
RW_COM_I w_com_i_in w_com_i 1k
CW_COM_I w_com_i 0 20p
BW_VBUF_I w_vbuf_i_in 0 V = v(xdut.xtop.vbuf)
RW_VBUF_I w_vbuf_i_in w_vbuf_i 1k
CW_VBUF_I w_vbuf_i 0 20p
BW_BUFFER_GATES_I w_buffer_gates_i_in 0 V = (v(xdut.xtop.xbufi.gp) + v(xdut.xtop.xbufi.gn))/2
RW_BUFFER_GATES_I w_buffer_gates_i_in w_buffer_gates_i 1k
CW_BUFFER_GATES_I w_buffer_gates_i 0 20p
BW_TAP_I w_tap_i_in 0 V = v(xdut.tapi)
RW_TAP_I w_tap_i_in w_tap_i 1k
CW_TAP_I w_tap_i 0 20p
BW_XCM_I w_xcm_i_in 0 V = v(xdut.xtop.xcmi)
RW_XCM_I w_xcm_i_in w_xcm_i 1k
CW_XCM_I w_xcm_i 0 20p
BW_LO_GATES_Q w_lo_gates_q_in 0 V = (v(xdut.xtop.logqp) + v(xdut.xtop.logqn))/2
RW_LO_GATES_Q w_lo_gates_q_in w_lo_gates_q 1k
CW_LO_GATES_Q w_lo_gates_q 0 20p
BW_COM_Q w_com_q_in 0 V = v(xdut.xtop.xcoreq.com)
RW_COM_Q w_com_q_in w_com_q 1k
CW_COM_Q w_com_q 0 20p
BW_VBUF_Q w_vbuf_q_in 0 V = v(xdut.xtop.vbufq)
RW_VBUF_Q w_vbuf_q_in w_vbuf_q 1k
CW_VBUF_Q w_vbuf_q 0 20p
BW_BUFFER_GATES_Q w_buffer_gates_q_in 0 V = (v(xdut.xtop.xbufq.gp) + v(xdut.xtop.xbufq.gn))/2
RW_BUFFER_GATES_Q w_buffer_gates_q_in w_buffer_gates_q 1k
CW_BUFFER_GATES_Q w_buffer_gates_q 0 20p
BW_TAP_Q w_tap_q_in 0 V = v(xdut.tapq)
RW_TAP_Q w_tap_q_in w_tap_q 1k
CW_TAP_Q w_tap_q 0 20p
BW_XCM_Q w_xcm_q_in 0 V = v(xdut.xtop.xcmq)
RW_XCM_Q w_xcm_q_in w_xcm_q 1k
CW_XCM_Q w_xcm_q 0 20p
.option method=gear reltol=3e-4

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(obsi) v(obsci) v(obscq) v(w_vblo) v(w_vbrn) v(w_rf_gates) v(w_vtr) v(w_lo_gates_i) v(w_com_i) v(w_vbuf_i) v(w_buffer_gates_i) v(w_tap_i) v(w_xcm_i) v(w_lo_gates_q) v(w_com_q) v(w_vbuf_q) v(w_buffer_gates_q) v(w_tap_q) v(w_xcm_q)
* The record runs 0.5 us past the single mixer's, so that a settling time up to the 5 us row can be
* read with the last tenth of the record as its final value.
tran 10n 6.5u 0 100p uic
let level = 0.9*v(vdd)[length(v(vdd))-1]
meas tran t_vdd90 when v(vdd)=level rise=1
let t90 = t_vdd90*1e6
echo "t_vdd90_us = $&t90"
linearize v(obsi) v(obsci) v(obscq) v(w_vblo) v(w_vbrn) v(w_rf_gates) v(w_vtr) v(w_lo_gates_i) v(w_com_i) v(w_vbuf_i) v(w_buffer_gates_i) v(w_tap_i) v(w_xcm_i) v(w_lo_gates_q) v(w_com_q) v(w_vbuf_q) v(w_buffer_gates_q) v(w_tap_q) v(w_xcm_q)
wrdata startup.txt v(obsi) v(obsci) v(obscq)
wrdata node_vblo.txt v(w_vblo)
wrdata node_vbrn.txt v(w_vbrn)
wrdata node_rf_gates.txt v(w_rf_gates)
wrdata node_vtr.txt v(w_vtr)
wrdata node_lo_gates_i.txt v(w_lo_gates_i)
wrdata node_com_i.txt v(w_com_i)
wrdata node_vbuf_i.txt v(w_vbuf_i)
wrdata node_buffer_gates_i.txt v(w_buffer_gates_i)
wrdata node_tap_i.txt v(w_tap_i)
wrdata node_xcm_i.txt v(w_xcm_i)
wrdata node_lo_gates_q.txt v(w_lo_gates_q)
wrdata node_com_q.txt v(w_com_q)
wrdata node_vbuf_q.txt v(w_vbuf_q)
wrdata node_buffer_gates_q.txt v(w_buffer_gates_q)
wrdata node_tap_q.txt v(w_tap_q)
wrdata node_xcm_q.txt v(w_xcm_q)
.endc
.end
