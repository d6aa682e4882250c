field-doubler I/Q pair, input 1 dB compression of each channel
.param prf=-40 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
VPRF vrfref 0 {vrf}
RPRF vrfref 0 1meg
.include $ROOT/benches/include/iq_normal.sp
.include $ROOT/benches/include/iq_dut.sp
* The tolerance and step of the iq bench; the check against reltol 1e-4 and 20 ps is in the note
* Run time of the I/Q pair's benches.
.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
save v(vrfref) v(ifip) v(ifin) v(ifqp) v(ifqn)
echo "window_start_ns = 400"
echo "window_stop_ns = 600"
foreach level 40 22 18 14
  alterparam prf = -$level
  reset
  tran 50p 600n 400n
  let vsource = v(vrfref)[0]
  echo "rf_source_v_m$level = $&vsource"
  linearize v(ifip) v(ifin) v(ifqp) v(ifqn)
  let vi = v(ifip) - v(ifin)
  let vq = v(ifqp) - v(ifqn)
  wrdata iq_m{$level}.txt vi vq
end
.endc
.end
