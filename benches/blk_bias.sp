fd_bias block bench
.option num_threads=1

* SUPPLY AND REFERENCE
* The AC runs take the dc value of VSUP, and the transient starts from its ramp.
VSUP vramp 0 dc {vdd} pwl(0 0 1u {vdd})
VRIP vsup vramp sin(0 20m 2meg 7u 0 0)    ; ripple from 7 us, once the ramp has settled
RSUP vsup vdd 0.5
IREF vdd ibias 10u

XDUT vdd 0 ibias vblo vbrn vbuf vsink vtr vbufq fd_bias

* LO PAIR GATES
* Each gate carries the 5.4 pF termination and the 2.3 pF match shunt of the mixer.
RLOP vblo glop 10k
CLOP glop 0 7.7p
RLON vblo glon 10k
CLON glon 0 7.7p

* RF PAIR GATES
RRFP vbrn grfp 10k
CRFP grfp 0 6.4p          ; 5.4 pF termination and 1 pF match shunt
RRFN vbrn grfn 10k
CRFN grfn 0 6.4p

* FOLLOWER GATES AND MIRROR LINES
* Each IF buffer reaches its follower gates through 0.13 Mohm, each held by a 2 pF coupling capacitor.
RBUFP vbuf gbufp 130k
CBUFP gbufp 0 2p
RBUFN vbuf gbufn 130k
CBUFN gbufn 0 2p
RBUFQP vbufq gbufqp 130k
CBUFQP gbufqp 0 2p
RBUFQN vbufq gbufqn 130k
CBUFQN gbufqn 0 2p
CSINK vsink 0 1p
CTR vtr 0 1p

* FILTER PROBES
* Small-signal currents into the replica nodes give each line's response to
* device noise, including the replica's own impedance. They carry no DC.
IPVBLO 0 xdut.vgslo dc 0 ac 0
IPVBRN 0 xdut.vbrnrep dc 0 ac 0
IPVBUF 0 xdut.vbufrep dc 0 ac 0
IPVBUFQ 0 xdut.vbufrepq dc 0 ac 0

.control
set fourgridsize = 2000
save v(vdd) v(vblo) v(vbrn) v(vbuf) v(vbufq) v(vsink) v(vtr) v(ibias) v(xdut.vgslo) v(xdut.vbrnrep) v(xdut.vcommon) i(VSUP)

* FILTER TIME CONSTANTS
foreach name vblo vbrn vbuf vbufq
  alter IPVBLO ac = 0
  alter IPVBRN ac = 0
  alter IPVBUF ac = 0
  alter IPVBUFQ ac = 0
  alter IP{$name} ac = 1u
  ac dec 50 10k 100meg
  let mag = abs(v($name))
  let norm = mag / mag[0]
  let corner = 1e9
  meas ac corner when norm=0.7071 > /dev/null
  if corner < 1e8
    let tau = 1e6 / (2 * pi * corner)
    echo "tau_{$name}_us = $&tau"
  else
    echo "error: corner frequency of $name not measured"
  end
end

tran 2n 11u 0 5n

* LEVELS
foreach name vblo vbrn vbuf vbufq vsink vtr ibias
  let final = 1e9
  meas tran final avg v($name) from=6.5u to=7u > /dev/null
  if final < 1e8
    echo "{$name}_v = $&final"
  else
    echo "error: level of $name not measured"
  end
end

* REPLICA VGS
let vgs_rf_wave = v(xdut.vbrnrep) - v(xdut.vcommon)
let vgs_lo = 1e9
meas tran vgs_lo avg v(xdut.vgslo) from=6.5u to=7u > /dev/null
let vgs_rf = 1e9
meas tran vgs_rf avg vgs_rf_wave from=6.5u to=7u > /dev/null
if vgs_lo < 1e8
  echo "vgs_lo_rep_v = $&vgs_lo"
end
if vgs_rf < 1e8
  echo "vgs_rf_rep_v = $&vgs_rf"
end

* SUPPLY CURRENT
let isup = 1e9
meas tran isup avg i(VSUP) from=6u to=7u > /dev/null
if isup < 1e8
  let idd = -isup * 1e6
  echo "idd_ua = $&idd"
end

* SETTLING
* Each output is timed at its last exit from a 2 mV band around its level
* before the ripple starts, and the figures count from the end of the ramp.
* VSINK is held by IBIAS from the start and may never leave the band.
let latest = 0
let settle_fail = 0
foreach name vblo vbrn vbuf vbufq vsink vtr
  let final = 1e9
  meas tran final avg v($name) from=6.5u to=7u > /dev/null
  let err = abs(v($name) - final)
  let errmax = 1e9
  meas tran errmax max err from=0 to=7u > /dev/null
  let tlast = 1e9
  if errmax < 2m
    let tlast = 0
  else
    meas tran tlast when err=2m cross=LAST from=0 to=7u > /dev/null
  end
  if tlast > 1e8
    echo "error: settling of $name not measured"
    let settle_fail = 1
  else
    let settle_line = max(tlast - 1u, 0) * 1e6
    echo "settle_{$name}_us = $&settle_line"
  end
  if tlast > latest
    let latest = tlast
  end
end
if settle_fail = 0
  let settle = max(latest - 1u, 0) * 1e6
  echo "settle_us = $&settle"
end

* RIPPLE
* The 500 kHz fundamental spans the last 2 us, so its fourth harmonic
* reads the 2 MHz ripple over four whole periods.
fourier 500k v(vblo) v(vbrn) v(vbuf) v(vdd) v(vbufq) > /dev/null
let rip_lo = fourier11[1][4] * 1e3
let rip_rf = fourier12[1][4] * 1e3
let rip_buf = fourier13[1][4] * 1e3
let rip_vdd = fourier14[1][4] * 1e3
let rip_bufq = fourier15[1][4] * 1e3
echo "ripple_vblo_mv = $&rip_lo"
echo "ripple_vbrn_mv = $&rip_rf"
echo "ripple_vbuf_mv = $&rip_buf"
echo "ripple_vbufq_mv = $&rip_bufq"
echo "ripple_vdd_mv = $&rip_vdd"
.endc
.end
