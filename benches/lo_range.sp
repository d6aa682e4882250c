field-doubler conversion gain and gate stress at the ends of the LO range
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

* LO AT -3 AND +3 DBM, COHERENT 200 NS WINDOW
foreach level -3 3
  alterparam plo = $level
  reset
  tran 20p 600n 200n
  let vif = v(ifp) - v(ifn)
  let cif = vif*cos(2*pi*5e6*time)
  let sif = vif*sin(2*pi*5e6*time)
  meas tran ci integ cif from=400n to=600n
  meas tran si integ sif from=400n to=600n
  let gain = 20*log10(2/200n*sqrt(ci^2 + si^2)/v(vrfref)[0])
  if $level < 0
    echo "cg_db_lo_m3 = $&gain"
  else
    echo "cg_db_lo_p3 = $&gain"
  end
end

* GATE STRESS AT +3 DBM
* The largest voltage across any gate oxide of the core, gate to source and gate to drain.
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
echo "gate_v_max_lo_p3 = $&stress"
.endc
.end
