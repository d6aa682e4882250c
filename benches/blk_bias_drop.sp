fd_bias block bench, LO gate drop
.option num_threads=1

* SUPPLY AND REFERENCE
VSUP vsup 0 dc {vdd} pwl(0 0 1u {vdd})
RSUP vsup vdd 0.5
IREF vdd ibias 10u
RREF vdd ibias 10meg                 ; output resistance of the reference

XDUT vdd 0 ibias vblo vbrn vbuf vsink vtr vbufq fd_bias

* MIXER LOADS
* Each LO gate carries the 5.4 pF termination and the 2.3 pF match shunt behind its 10 kohm,
* each RF gate the termination and a 1 pF shunt.
RLOP vblo glop 10k
CLOP glop 0 7.7p
RLON vblo glon 10k
CLON glon 0 7.7p
RRFP vbrn grfp 10k
CRFP grfp 0 6.4p
RRFN vbrn grfn 10k
CRFN grfn 0 6.4p
RBUFP vbuf gbufp 100k                ; IF buffer gate resistors and coupling caps
CBUFP gbufp 0 2p
RBUFN vbuf gbufn 100k
CBUFN gbufn 0 2p
RBUFQP vbufq gbufqp 100k             ; the second IF buffer's gates
CBUFQP gbufqp 0 2p
RBUFQN vbufq gbufqn 100k
CBUFQN gbufqn 0 2p
CSINK vsink 0 3p                     ; the 40 sink fingers of the IF buffer
CTR vtr 0 1p

.control
save v(vblo) v(xdut.vgslo)
tran 10n 8u 0 50n

* LEVELS AFTER THE RAMP
let drop_wave = v(xdut.vgslo) - v(vblo)
let drop = 1e9
meas tran drop avg drop_wave from=7u to=8u > /dev/null
if drop < 1e8
  echo "drop_v = $&drop"
else
  echo "error: drop not measured"
end
let vgslo_level = 1e9
meas tran vgslo_level avg v(xdut.vgslo) from=7u to=8u > /dev/null
if vgslo_level < 1e8
  echo "vgslo_v = $&vgslo_level"
end
let vblo_level = 1e9
meas tran vblo_level avg v(vblo) from=7u to=8u > /dev/null
if vblo_level < 1e8
  echo "vblo_v = $&vblo_level"
end
.endc
.end
