field-doubler drawn core alone, 905 MHz RF against 450 MHz LO
.param vlo_gate=0.47 vrf_gate=5m
.include $ROOT/cells/fd_bias.spice
.include $ROOT/cells/fd_trim.spice
.include $ROOT/cells/fd_ifbuf.spice

* CORE UNDER TEST, CM LOOP CLOSED AT TAP
XCORE vdd 0 logp logn rfgp rfgn ifmp ifmn xcm tap tap fd_core

* SUPPLY AND NEIGHBOURS
* The bias, trim and buffer blocks are the core's own neighbours, so the core sees its real
* gate bias, bleed and IF load. They are schematic here.
VDD vdd 0 {vdd}
IREF vdd ibias 10u
XBIAS vdd 0 ibias vblo vbrn vbuf vsink vtr vbufq fd_bias
XTRIM vdd 0 xcm tap vtrim0 0 vtr fd_trim
VTRIM0 vtrim0 0 {vdd}
XBUF vdd 0 ifmp ifmn ifp ifn vbuf vsink fd_ifbuf
XRLOAD ifp ifn 0 rppd w=1u l=7.5u
XCLOAD ifp ifn cap_cmim w=36.5u l=36.5u

* GATE DRIVE
* Each gate is driven through 200 ohm, about the matched source resistance at the gate, and is
* AC-coupled onto its rppd bias resistor, so the sources carry no DC.
VLOP slop 0 dc 0 sin(0 {vlo_gate} 450e6)
VLON slon 0 dc 0 sin(0 {-vlo_gate} 450e6)
RSLOP slop alop 200
RSLON slon alon 200
CBLOP alop logp 20p
CBLON alon logn 20p
XRBLOP vblo logp 0 rppd w=0.5u l=9.5u
XRBLON vblo logn 0 rppd w=0.5u l=9.5u
VRFP srfp 0 dc 0 sin(0 {vrf_gate} 905e6)
VRFN srfn 0 dc 0 sin(0 {-vrf_gate} 905e6)
RSRFP srfp arfp 200
RSRFN srfn arfn 200
CBRFP arfp rfgp 20p
CBRFN arfn rfgn 20p
XRBRFP vbrn rfgp 0 rppd w=0.5u l=19u
XRBRFN vbrn rfgn 0 rppd w=0.5u l=19u
VRFREF vrfref 0 {vrf_gate}
RRFREF vrfref 0 1meg

* OBSERVATION FILTER
BOBS obs_in 0 V = v(ifp) - v(ifn)
ROBS obs_in obs 1k
COBS obs 0 3.2p
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vrfref) v(obs) v(ifp) v(ifn) v(xcore.com)
tran 20p 600n 200n
meas tran vobsmean avg v(obs) from=400n to=600n
meas tran tr1 when v(obs)=vobsmean rise=1 from=250n
meas tran tr2 when v(obs)=vobsmean rise=2 from=250n
let fif = 1e-6/(tr2 - tr1)
echo "if_freq_mhz = $&fif"

* GATE TO LOAD GAIN, FOR INFORMATION
let vif = v(ifp) - v(ifn)
let cif = vif*cos(2*pi*5e6*time)
let sif = vif*sin(2*pi*5e6*time)
meas tran ci integ cif from=400n to=600n
meas tran si integ sif from=400n to=600n
let gain = 20*log10(2/200n*sqrt(ci^2 + si^2)/(2*v(vrfref)[0]))
echo "gate_to_load_db = $&gain"
meas tran com_mean avg v(xcore.com) from=400n to=600n
echo "com_v = $&com_mean"
.endc
.end
