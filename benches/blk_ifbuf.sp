fd_ifbuf block testbench
.option num_threads=1
.param ifdc=0.7 vbias=0.85 swing=0.0157

* SUPPLY AND BIAS
vsupply vdd 0 dc {vdd} ac 0
vbias biassource 0 dc {vbias}
XRBIAS biassource vbuf 0 rppd w=1u l=77u
vref refsupply 0 dc {vdd}
iref refsupply vsink dc 10u
XMREF vsink vsink 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* MIXER IF SOURCE
vinp sourcep 0 dc {ifdc} ac 0.5 sin({ifdc} {swing} 5meg 0 0 90)
vinn sourcen 0 dc {ifdc} ac 0.5 180 sin({ifdc} {swing} 5meg 0 0 270)
XRSP sourcep ifmp 0 rppd w=1u l=7.5u
XRSN sourcen ifmn 0 rppd w=1u l=7.5u
XCSP ifmp 0 cap_cmim w=41.5u l=41.5u
XCSN ifmn 0 cap_cmim w=41.5u l=41.5u

vsensep ifmp dutp dc 0
vsensen ifmn dutn dc 0
xdut vdd 0 dutp dutn ifp ifn vbuf vsink fd_ifbuf

* NEXT STAGE LOAD
XRL ifp ifn 0 rppd w=1u l=7.5u
XCL ifp ifn cap_cmim w=36.5u l=36.5u

* The coupling capacitors are charged to the bias point at the first crest of the cosine stimulus.
.ic v(xdut.gp)={vbias+swing} v(xdut.gn)={vbias-swing}

.control
save v(ifp) v(ifn) v(ifmp) v(ifmn) i(vsupply) i(vsensep)

* SMALL SIGNAL GAIN
ac lin 1 5meg 5meg
let gain = db(v(ifp,ifn)/v(ifmp,ifmn))
let input_pf = 1e12*imag(i(vsensep)/v(ifmp))/(2*pi*5e6)
echo "gain_db = $&gain"
echo "input_cap_pf = $&input_pf"

* INPUT HIGH-PASS CORNER
ac dec 20 10k 10meg
let gain = vdb(ifp,ifn) - vdb(ifmp,ifmn)
let passband = gain[length(gain)-1] - 3
meas ac m_corner when gain=passband rise=1
if length(m_corner) > 0
  let corner_mhz = m_corner/1e6
  echo "hp_corner_mhz = $&corner_mhz"
end

* SUPPLY RIPPLE
* The nominal pair is exactly symmetric, so the rejection figure means something only with mismatch samples.
alter @vinp[acmag]=0
alter @vinn[acmag]=0
alter @vsupply[acmag]=1
ac lin 1 2meg 2meg
let single = vdb(ifp)
let rejection = -vdb(ifp,ifn)
echo "supply_se_db = $&single"
echo "supply_rejection_db = $&rejection"

* NOISE AT 5 MHZ
* The save list is cleared first because ngspice runs no noise analysis while one is set.
delete all
alter @vinp[acmag]=0.5
noise v(ifp,ifn) vinp lin 1 5meg 5meg 1
let total = onoise_spectrum^2
let gate_bias = onoise_n.xdut.xrp.nr1^2 + onoise_n.xdut.xrn.nr1^2
let followers = onoise_n.xdut.xmfp.nsg13_lv_nmos^2 + onoise_n.xdut.xmfn.nsg13_lv_nmos^2
let sinks = onoise_n.xdut.xmsp.nsg13_lv_nmos^2 + onoise_n.xdut.xmsn.nsg13_lv_nmos^2
let sources = onoise_n.xrsp.nr1^2 + onoise_n.xrsn.nr1^2
let density = onoise_spectrum*1e9
let share = 100*gate_bias/total
let follower_share = 100*followers/total
let sink_share = 100*sinks/total
let source_share = 100*sources/total
echo "noise_nv = $&density"
echo "bias_noise_pct = $&share"
echo "follower_noise_pct = $&follower_share"
echo "sink_noise_pct = $&sink_share"
echo "source_noise_pct = $&source_share"
save v(ifp) v(ifn) v(ifmp) v(ifmn) i(vsupply)

* SMALL SIGNAL TRANSIENT
tran 0.5n 1u 0 0.5n
let out = v(ifp) - v(ifn)
let in = v(ifmp) - v(ifmn)
let outs = out*sin(2*pi*5e6*time)
let outc = out*cos(2*pi*5e6*time)
let ins = in*sin(2*pi*5e6*time)
let inc = in*cos(2*pi*5e6*time)
let supply = -i(vsupply)
let cm = (v(ifp) + v(ifn))/2
meas tran m_outs integ outs from=0.4u to=1u
meas tran m_outc integ outc from=0.4u to=1u
meas tran m_ins integ ins from=0.4u to=1u
meas tran m_inc integ inc from=0.4u to=1u
meas tran m_supply avg supply from=0.4u to=1u
meas tran m_cm avg cm from=0.4u to=1u
if length(m_outs) > 0 and length(m_outc) > 0 and length(m_ins) > 0 and length(m_inc) > 0
  let small_gain = sqrt(m_outs^2 + m_outc^2)/sqrt(m_ins^2 + m_inc^2)
  set small_gain = "$&small_gain"
end
if length(m_supply) > 0
  let current = m_supply*1e3
  echo "current_ma = $&current"
end
if length(m_cm) > 0
  echo "out_cm_v = $&m_cm"
end

* LARGE SIGNAL TRANSIENT
alterparam swing=0.153
reset
save v(ifp) v(ifn) v(ifmp) v(ifmn)
tran 0.5n 1u 0 0.5n
let out = v(ifp) - v(ifn)
let in = v(ifmp) - v(ifmn)
let outs = out*sin(2*pi*5e6*time)
let outc = out*cos(2*pi*5e6*time)
let ins = in*sin(2*pi*5e6*time)
let inc = in*cos(2*pi*5e6*time)
meas tran m_outs integ outs from=0.4u to=1u
meas tran m_outc integ outc from=0.4u to=1u
meas tran m_ins integ ins from=0.4u to=1u
meas tran m_inc integ inc from=0.4u to=1u
meas tran m_low min v(ifp) from=0.4u to=1u
if length(m_outs) > 0 and length(m_outc) > 0 and length(m_ins) > 0 and length(m_inc) > 0
  let large_gain = sqrt(m_outs^2 + m_outc^2)/sqrt(m_ins^2 + m_inc^2)
  let peak = 1e3*sqrt(m_ins^2 + m_inc^2)/0.3u
  echo "in_peak_mv = $&peak"
  if $?small_gain
    let compression = db($small_gain/large_gain)
    echo "comp_db = $&compression"
  end
end
if length(m_low) > 0
  echo "out_min_v = $&m_low"
end

.endc
.end
