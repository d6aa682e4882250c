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

* NOISE REPLICAS
* Extraction renumbers the devices of the block, so the noise of each group is read as the short-circuit
* current of a replica held at the block's operating point, and carried to the output by the block's own
* transfer from a gate or output node. Each share counts both halves, which are equal by symmetry. The replicas
* start off and take their levels just before the noise run.
vrepsupply repsupply 0 dc {vdd}
vrepgate repgate 0 dc {vbias}
vrepout repout 0 dc {vbias}
vrepsink repsink 0 dc 0
vfollowersense repsupply followerdrain dc 0
XMFREP followerdrain repgate repout 0 sg13_lv_nmos w=100u l=0.13u ng=10   ; model computes as and ad
hfollower followernoise 0 vfollowersense 1
vsinksense repout sinkdrain dc 0
XMSREP sinkdrain repsink 0 0 sg13_lv_nmos w=48u l=0.5u ng=24   ; model computes as and ad
hsink sinknoise 0 vsinksense 1
vresistorsense repgate resistorend dc 0
XRREP repgate resistorend 0 rhigh w=0.5u l=39u
hresistor resistornoise 0 vresistorsense 1
ioutputprobe 0 ifp dc 0 ac 0
igateprobe 0 xdut.gp dc 0 ac 0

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
set gain_nominal = "$&gain"

* GAIN AGAINST THE GATE LEVEL
* VBUF carries no DC current, so a step of the bias source moves the follower gates by as much.
let level = @vbias[dc]
set level = "$&level"
alter vbias dc = $level + 5m
ac lin 1 5meg 5meg
let shift = abs(db(v(ifp,ifn)/v(ifmp,ifmn)) - $gain_nominal)
set shift_up = "$&shift"
alter vbias dc = $level - 5m
ac lin 1 5meg 5meg
let shift = abs(db(v(ifp,ifn)/v(ifmp,ifmn)) - $gain_nominal)
if shift < $shift_up
  let shift = $shift_up
end
echo "gain_shift_5mv_db = $&shift"
alter vbias dc = $level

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
op
let gate_level = v(xdut.gp)
let output_level = v(ifp)
let sink_level = v(vsink)
alter vrepgate dc = $&gate_level
alter vrepout dc = $&output_level
alter vrepsink dc = $&sink_level
noise v(ifp,ifn) vinp lin 1 5meg 5meg 1
let total = onoise_spectrum^2
let sources = onoise_n.xrsp.nr1^2 + onoise_n.xrsn.nr1^2
let density = onoise_spectrum*1e9
let source_share = 100*sources/total
set total = "$&total"
set density = "$&density"
set source_share = "$&source_share"
noise v(followernoise) vinp lin 1 5meg 5meg 1
set follower_current = "$&onoise_spectrum"
noise v(sinknoise) vinp lin 1 5meg 5meg 1
set sink_current = "$&onoise_spectrum"
noise v(resistornoise) vinp lin 1 5meg 5meg 1
set resistor_current = "$&onoise_spectrum"

* The follower and sink currents both enter at the output node, the resistor current at the gate.
alter @vinp[acmag]=0
alter @vsupply[acmag]=0
alter ioutputprobe acmag = 1
ac lin 1 5meg 5meg
let transfer = mag(v(ifp,ifn))
set output_transfer = "$&transfer"
alter ioutputprobe acmag = 0
alter igateprobe acmag = 1
ac lin 1 5meg 5meg
let gate_transfer = mag(v(ifp,ifn))
alter igateprobe acmag = 0
let share = 200*($resistor_current*gate_transfer)^2/$total
let follower_share = 200*($follower_current*$output_transfer)^2/$total
let sink_share = 200*($sink_current*$output_transfer)^2/$total
echo "noise_nv = $density"
echo "bias_noise_pct = $&share"
echo "follower_noise_pct = $&follower_share"
echo "sink_noise_pct = $&sink_share"
echo "source_noise_pct = $source_share"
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
