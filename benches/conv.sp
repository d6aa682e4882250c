field-doubler conversion gain at -40 dBm
.param prf=-40 plo=0 frf=905e6
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
VPRF vrfref 0 {vrf}
RPRF vrfref 0 1meg
.include $ROOT/benches/include/normal.sp
.include $ROOT/benches/include/dut.sp

* OBSERVATION FILTER
* The tone's crossings are timed after a 50 MHz low-pass, because 2f_LO residue on the IF pair adds false crossings.
BOBS obs_in 0 V = v(ifp) - v(ifn)
ROBS obs_in obs 1k
COBS obs 0 3.2p
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vrfref) v(obs) v(ifp) v(ifn) i(vdd) v(vdd) v(xdut.xtop.vddc) v(xdut.xtop.logp) v(xdut.xtop.ifmp) v(xdut.xtop.ifmn) v(xdut.xtop.xcore.com)

* LO OFF
op
let lo_off = v(xdut.xtop.logp)
echo "lo_gate_off_v = $&lo_off"

* LO ON, COHERENT 200 NS WINDOW
tran 20p 600n 200n
let vif = v(ifp) - v(ifn)
let t0 = 400n
let tw = 200n
let wif = 2*pi*5e6
let cif = vif*cos(wif*time)
let sif = vif*sin(wif*time)
meas tran ci integ cif from=400n to=600n
meas tran si integ sif from=400n to=600n
let aif = 2/tw*sqrt(ci^2 + si^2)
let cg = 20*log10(aif/v(vrfref)[0])
echo "cg_db = $&cg"

* IF TONE FREQUENCY FROM TWO RISING CROSSINGS
meas tran vobsmean avg v(obs) from=400n to=600n
meas tran tr1 when v(obs)=vobsmean rise=1 from=250n
meas tran tr2 when v(obs)=vobsmean rise=2 from=250n
let fif = 1e-6/(tr2 - tr1)
echo "if_freq_mhz = $&fif"

* POWER AND STACK CURRENT
meas tran idd avg i(vdd) from=400n to=600n
meas tran vsupply avg v(vdd) from=400n to=600n
let pw = -idd*vsupply*1e3
echo "power_mw = $&pw"
let istrap = v(vdd) - v(xdut.xtop.vddc)
meas tran istack avg istrap from=400n to=600n
let istack_ma = istack*1e3
echo "stack_ma = $&istack_ma"

* LO GATE LEVELS
meas tran lo_on avg v(xdut.xtop.logp) from=400n to=600n
meas tran lo_min min v(xdut.xtop.logp) from=400n to=600n
echo "lo_gate_on_v = $&lo_on"
echo "lo_gate_min_v = $&lo_min"

* 2F_LO RIPPLE ON THE IF NODES
let vcm = (v(xdut.xtop.ifmp) + v(xdut.xtop.ifmn))/2
let w2 = 2*pi*900e6
let ccm = vcm*cos(w2*time)
let scm = vcm*sin(w2*time)
meas tran cc integ ccm from=400n to=600n
meas tran sc integ scm from=400n to=600n
let rip = 2/tw*sqrt(cc^2 + sc^2)*1e3
echo "if_cm_ripple_900_mv = $&rip"
meas tran ifcm avg vcm from=400n to=600n
echo "if_cm_v = $&ifcm"
let vsd = vsupply - ifcm
echo "pmos_vsd_v = $&vsd"
meas tran com_min min v(xdut.xtop.xcore.com) from=400n to=600n
echo "com_min_v = $&com_min"
.endc
.end
