fd_testsw block testbench

.option num_threads=1

* SUPPLY
Vsupply vdd 0 {vdd}

* CONTROLS
* Controls float at power-up, which the 1 to 2 us phase stands for with a mid-rail level.
Vtest_en test_en_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 19u {vdd} 19.001u 0)
Rtest_en test_en_source test_en 1k
Vsns_lo sns_lo_source 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd/2} 2u {vdd/2} 2.001u 0 3u 0 3.001u {vdd} 8.05u {vdd} 8.051u 0 19.2u 0 19.201u {vdd})
Rsns_lo sns_lo_source sns_lo 1k
Vsns_rf sns_rf_source 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd/2} 2u {vdd/2} 2.001u 0 8.1u 0 8.101u {vdd} 13.15u {vdd} 13.151u 0 19.2u 0 19.201u {vdd})
Rsns_rf sns_rf_source sns_rf 1k
Vrd_if rd_if_source 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd/2} 2u {vdd/2} 2.001u 0 13.2u 0 13.201u {vdd} 18.25u {vdd} 18.251u 0 19.2u 0 19.201u {vdd})
Rrd_if rd_if_source rd_if 1k
Vbias_off_in bias_off_in_source 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd/2} 2u {vdd/2} 2.001u 0 18.3u 0 18.301u {vdd})
Rbias_off_in bias_off_in_source bias_off_in 1k

* TAPPED NODES
* P and N rest at different levels, so a crossed tap shows up as a read error.
Vlo_p lo_p_source 0 dc 0.45 ac 1 sin(0.45 0.55 450meg 0 0 0)
Rlo_p lo_p_source lo_p_drive 200
Vsense_lo_p lo_p_drive lo_p 0
Vlo_n lo_n_source 0 dc 0.30 ac 1 sin(0.30 0.55 450meg 0 0 180)
Rlo_n lo_n_source lo_n_drive 200
Vsense_lo_n lo_n_drive lo_n 0

Vrf_p rf_p_source 0 dc 0.70 ac 1 sin(0.70 5m 905meg 0 0 0)
Rrf_p rf_p_source rf_p_drive 200
Vsense_rf_p rf_p_drive rf_p 0
Vrf_n rf_n_source 0 dc 0.50 ac 1 sin(0.50 5m 905meg 0 0 180)
Rrf_n rf_n_source rf_n_drive 200
Vsense_rf_n rf_n_drive rf_n 0

Vif_p if_p_source 0 dc 0.95 ac 1 sin(0.95 1m 5meg 0 0 0)
Rif_p if_p_source if_p_drive 2k
Vsense_if_p if_p_drive if_p 0
Vif_n if_n_source 0 dc 0.45 ac 1 sin(0.45 1m 5meg 0 0 180)
Rif_n if_n_source if_n_drive 2k
Vsense_if_n if_n_drive if_n 0

* TESTER BUS
Rmeter_p atbp 0 10meg
Cmeter_p atbp 0 10p
Cwire_p atbp 0 2p
Rmeter_n atbn 0 10meg
Cmeter_n atbn 0 10p
Cwire_n atbn 0 2p

* METER AVERAGING
* Settling is judged on a two-pole 0.1 us average of the bus, because the LO and IF ripple
* left on the bus is larger than the settling band.
Eaverage_p average_p1 0 atbp 0 1
Raverage_p1 average_p1 average_p2 1k
Caverage_p1 average_p2 0 100p
Eaverage_p2 average_p3 0 average_p2 0 1
Raverage_p2 average_p3 atbp_average 1k
Caverage_p2 atbp_average 0 100p
Eaverage_n average_n1 0 atbn 0 1
Raverage_n1 average_n1 average_n2 1k
Caverage_n1 average_n2 0 100p
Eaverage_n2 average_n3 0 average_n2 0 1
Raverage_n2 average_n3 atbn_average 1k
Caverage_n2 atbn_average 0 100p

* BIAS_OFF LOAD
Cbias_off bias_off 0 20f

Xdut vdd 0 test_en sns_lo sns_rf bias_off_in rd_if lo_p lo_n rf_p rf_n if_p if_n atbp atbn bias_off fd_testsw

.control
save v(vdd) i(vsupply) v(test_en_source) v(test_en) v(bias_off)
+ v(lo_p) v(lo_n) v(rf_p) v(rf_n) v(if_p) v(if_n)
+ i(vsense_lo_p) i(vsense_lo_n) i(vsense_rf_p) i(vsense_rf_n) i(vsense_if_p) i(vsense_if_n)
+ v(atbp) v(atbn) v(atbp_average) v(atbn_average)
+ v(xdut.lo_on) v(xdut.rf_on) v(xdut.if_on)
+ v(xdut.lo_p_in) v(xdut.lo_n_in) v(xdut.rf_p_in) v(xdut.rf_n_in) v(xdut.if_p_in) v(xdut.if_n_in)
+ v(xdut.lo_p_mid) v(xdut.lo_n_mid) v(xdut.rf_p_mid) v(xdut.rf_n_mid) v(xdut.if_p_mid) v(xdut.if_n_mid)

* OFF LOADING AT 905 MHZ
* The operating point has TEST_EN low, so every tap is off here.
ac lin 1 905meg 905meg
let omega = 2*pi*905e6
let rp_min = 1e12
let c_max = 0
foreach tap lo rf if
  foreach side p n
    let y = i(vsense_{$tap}_{$side})/v({$tap}_{$side})
    let rp = 1/real(y)
    let cp = imag(y)/omega
    if rp < rp_min
      let rp_min = rp
    end
    if cp > c_max
      let c_max = cp
    end
  end
end
let load_rp_kohm = rp_min/1e3
let load_c_ff = c_max/1e-15
echo "load_rp_kohm = $&load_rp_kohm"
echo "load_c_ff = $&load_c_ff"

* TRANSIENT
tran 0.1n 20u 0 0.25n

let vsupply = -1
meas tran vsupply avg v(vdd) from=0.5u to=1u

* TRUTH TABLE
compose t_check values 0.9u 1.9u 2.9u 7.9u 13u 18.1u 18.9u 19.9u
compose want_lo values 0 0 0 1 0 0 0 0
compose want_rf values 0 0 0 0 1 0 0 0
compose want_if values 0 0 0 0 0 1 0 0
compose want_bias values 0 0 0 0 0 0 1 0
let fails = 0
let k = 0
while k < 8
  let t_k = t_check[k]
  let got_lo = -1
  let got_rf = -1
  let got_if = -1
  let got_bias = -1
  meas tran got_lo find v(xdut.lo_on) at=$&t_k
  meas tran got_rf find v(xdut.rf_on) at=$&t_k
  meas tran got_if find v(xdut.if_on) at=$&t_k
  meas tran got_bias find v(bias_off) at=$&t_k
  if abs(got_lo - want_lo[k]*vsupply) > 0.1*vsupply
    let fails = fails + 1
  end
  if abs(got_rf - want_rf[k]*vsupply) > 0.1*vsupply
    let fails = fails + 1
  end
  if abs(got_if - want_if[k]*vsupply) > 0.1*vsupply
    let fails = fails + 1
  end
  if abs(got_bias - want_bias[k]*vsupply) > 0.1*vsupply
    let fails = fails + 1
  end
  let k = k + 1
end

* READ ERROR AND SETTLING
* Both are taken 4 to 5 us after the tap turns on, over whole periods of every tone.
* A read more than 10 mV off means a wrong or open connection and counts as a failure.
compose t_edge values 3u 8.1u 13.2u
let error_max = 0
let settle_max = 0
let k = 0
foreach tap lo rf if
  let t_on = t_edge[k]
  let t_from = t_on + 4u
  let t_to = t_on + 5u
  foreach side p n
    let node_dc = -10
    let bus_dc = 10
    meas tran node_dc avg v({$tap}_{$side}) from=$&t_from to=$&t_to
    meas tran bus_dc avg v(atb{$side}) from=$&t_from to=$&t_to
    let error = abs(bus_dc - node_dc)
    let error_mv = error*1e3
    echo "read_{$tap}_{$side}_mv = $&error_mv"
    if error > error_max
      let error_max = error
    end
    if error > 0.01
      let fails = fails + 1
    end
    let deviation = abs(v(atb{$side}_average) - bus_dc)
    let t_settled = 1
    meas tran t_settled when deviation=0.1m fall=last from=$&t_on to=$&t_to
    if t_settled - t_on > settle_max
      let settle_max = t_settled - t_on
    end
  end
  let k = k + 1
end

* OFF ISOLATION
let bus_abs_p = abs(v(atbp))
let bus_abs_n = abs(v(atbn))
let isolation_p = 10
let isolation_n = 10
meas tran isolation_p max bus_abs_p from=0 to=3u
meas tran isolation_n max bus_abs_n from=0 to=3u
let isolation = isolation_p
if isolation_n > isolation
  let isolation = isolation_n
end

* OFF LEAKAGE FROM TAPPED NODES
let leak_max = 0
foreach tap lo rf if
  foreach side p n
    let leak = 1
    meas tran leak avg i(vsense_{$tap}_{$side}) from=0.5u to=1u
    if abs(leak) > leak_max
      let leak_max = abs(leak)
    end
  end
end

* SWITCH TERMINALS
let v_min = 10
foreach tap lo rf if
  foreach side p n
    foreach terminal in mid
      let v_node = -10
      meas tran v_node min v(xdut.{$tap}_{$side}_{$terminal})
      if v_node < v_min
        let v_min = v_node
      end
    end
  end
end
foreach side p n
  let v_node = -10
  meas tran v_node min v(atb{$side})
  if v_node < v_min
    let v_min = v_node
  end
end

* PIN AND SUPPLY CURRENTS
let i_test_en = (v(test_en_source) - v(test_en))/1k
let i_vdd = -i(vsupply)
let i_pulldown = 1
meas tran i_pulldown avg i_test_en from=2.5u to=3u
let i_idle_high = 1
let i_idle_float = 1
meas tran i_idle_high avg i_vdd from=0.5u to=1u
meas tran i_idle_float avg i_vdd from=1.5u to=2u
let i_idle = i_idle_high
if i_idle_float > i_idle
  let i_idle = i_idle_float
end

* FIGURES
let failures = fails
let read_error_mv = error_max*1e3
let settle_us = settle_max*1e6
let pulldown_ua = i_pulldown*1e6
let static_ua = i_idle*1e6
let min_switch_v = v_min
let isolation_mv = isolation*1e3
let tap_leak_na = leak_max*1e9
echo "failures = $&failures"
echo "read_error_mv = $&read_error_mv"
echo "settle_us = $&settle_us"
echo "pulldown_ua = $&pulldown_ua"
echo "static_ua = $&static_ua"
echo "min_switch_v = $&min_switch_v"
echo "isolation_mv = $&isolation_mv"
echo "tap_leak_na = $&tap_leak_na"
.endc

.end
