field-doubler supply rejection, 20 mV at 2 MHz on VDD
.param prf=-300 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/benches/include/normal.sp
.include $ROOT/benches/include/dut.sp
* Both halves of the stack take the same time steps, so the tolerance error of the IF nodes is
* common and cancels in the differential phasor. On all 36 samples of the CI run of commit 5e42f11,
* reltol 1e-3 moved each rejection under 50 dB by at most 0.08 dB against 1e-4, at 60% of the cost.
.option method=gear reltol=1e-3
* The window holds whole ripple periods: 500 ns at 2 and 4 MHz, 1 us at 1 MHz.
.csparam fripple={fripple} twin={max(500n, 1/fripple)} tstop={200n + max(500n, 1/fripple)}

.control
set num_threads=1
save v(ifp) v(ifn) v(vdd) v(xdut.xtop.ifmp) v(xdut.xtop.ifmn)

* The DC levels move when the LO starts, and the IF buffer's coupling network settles slowly.
* The same sample is run without and with ripple, and the 2 MHz phasors are subtracted, so that the settling drops out.
foreach ripple 0 0.02
  alterparam vripple = $ripple
  reset
  * The RF is off, so the step only has to follow the LO. 50 ps moved the worst of two
  * samples by 0.01 dB against 20 ps and saves a quarter of the run.
  tran 50p $&tstop 200n
  let w = 2*pi*fripple
  let vif = v(ifp) - v(ifn)
  let vnode = v(xdut.xtop.ifmp) - v(xdut.xtop.ifmn)
  let cif = vif*cos(w*time)
  let sif = vif*sin(w*time)
  let cnode = vnode*cos(w*time)
  let snode = vnode*sin(w*time)
  let csu = v(vdd)*cos(w*time)
  let ssu = v(vdd)*sin(w*time)
  meas tran ci integ cif from=200n to=$&tstop
  meas tran si integ sif from=200n to=$&tstop
  meas tran cn integ cnode from=200n to=$&tstop
  meas tran sn integ snode from=200n to=$&tstop
  meas tran cs integ csu from=200n to=$&tstop
  meas tran ss integ ssu from=200n to=$&tstop
  if $ripple = 0
    set quiet_ci = "$&ci"
    set quiet_si = "$&si"
    set quiet_cn = "$&cn"
    set quiet_sn = "$&sn"
  end
end

let scale = 2/twin
let asupply = scale*sqrt(cs^2 + ss^2)
let aif = scale*sqrt((ci - $quiet_ci)^2 + (si - $quiet_si)^2)
let anode = scale*sqrt((cn - $quiet_cn)^2 + (sn - $quiet_sn)^2)
let ripple_mv = asupply*1e3
let if_mv = aif*1e3
let node_mv = anode*1e3
echo "supply_ripple_mv = $&ripple_mv"
echo "if_ripple_mv = $&if_mv"
echo "if_node_ripple_mv = $&node_mv"
let rejection = 20*log10(asupply/aif)
echo "rejection_db = $&rejection"
.endc
.end
