field-doubler input 1 dB compression
.param prf=-40 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
VPRF vrfref 0 {vrf}
RPRF vrfref 0 1meg
.include $ROOT/benches/include/normal.sp
.include $ROOT/benches/include/dut.sp
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vrfref) v(ifp) v(ifn) v(vdd) v(xdut.xtop.logp) v(xdut.xtop.logn) v(xdut.xtop.rfgp) v(xdut.xtop.rfgn) v(xdut.xtop.ifmp) v(xdut.xtop.ifmn) v(xdut.xtop.xcore.com) v(xdut.xtop.xcore.pgp) v(xdut.xtop.xcore.pgn)
foreach level 40 22 18 14
  alterparam prf = -$level
  reset
  tran 20p 600n 200n
  let vif = v(ifp) - v(ifn)
  let cif = vif*cos(2*pi*5e6*time)
  let sif = vif*sin(2*pi*5e6*time)
  meas tran ci integ cif from=400n to=600n
  meas tran si integ sif from=400n to=600n
  let gain = 20*log10(2/200n*sqrt(ci^2 + si^2)/v(vrfref)[0])
  echo "gain_db_m$level = $&gain"
end

* GATE STRESS AND HEADROOM AT -14 DBM
let com = v(xdut.xtop.xcore.com)
let stress_logp_s = v(xdut.xtop.logp)
let stress_logn_s = v(xdut.xtop.logn)
let stress_logp_d = v(xdut.xtop.logp) - com
let stress_logn_d = v(xdut.xtop.logn) - com
let stress_rfgp_s = v(xdut.xtop.rfgp) - com
let stress_rfgn_s = v(xdut.xtop.rfgn) - com
let stress_rfgp_d = v(xdut.xtop.rfgp) - v(xdut.xtop.ifmn)
let stress_rfgn_d = v(xdut.xtop.rfgn) - v(xdut.xtop.ifmp)
let stress_pgp_s = v(vdd) - v(xdut.xtop.xcore.pgp)
let stress_pgn_s = v(vdd) - v(xdut.xtop.xcore.pgn)
let stress_pgp_d = v(xdut.xtop.xcore.pgp) - v(xdut.xtop.ifmn)
let stress_pgn_d = v(xdut.xtop.xcore.pgn) - v(xdut.xtop.ifmp)
let stress = 0
foreach term logp_s logn_s logp_d logn_d rfgp_s rfgn_s rfgp_d rfgn_d pgp_s pgn_s pgp_d pgn_d
  let next = vecmax(abs(stress_$term))
  if next > stress
    let stress = next
  end
end
echo "gate_v_max = $&stress"

meas tran psg avg stress_pgp_s from=400n to=600n
echo "pmos_source_gate_v = $&psg"
let vsd_p = v(vdd) - v(xdut.xtop.ifmn)
let vsd_n = v(vdd) - v(xdut.xtop.ifmp)
meas tran vsd_p_min min vsd_p from=400n to=600n
meas tran vsd_n_min min vsd_n from=400n to=600n
let vsd_min = vsd_p_min
if vsd_n_min < vsd_min
  let vsd_min = vsd_n_min
end
echo "pmos_vsd_min_v = $&vsd_min"
meas tran ifnode avg v(xdut.xtop.ifmp) from=400n to=600n
echo "if_node_v = $&ifnode"
let vds = v(xdut.xtop.ifmn) - com
let vgs = v(xdut.xtop.rfgp) - com
meas tran vds_min min vds from=400n to=600n
echo "rfn_vds_min_v = $&vds_min"
meas tran vgs_max max vgs from=400n to=600n
echo "rfn_vgs_max_v = $&vgs_max"
.endc
.end
