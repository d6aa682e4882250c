fd_input_lo block bench, gate termination at 450 MHz
.option num_threads=1
.param vbias=0.35

* SUPPLY AND BIAS FEED
* VB comes through 1 kohm and 2 pF, as fd_bias feeds it.
VSUPPLY vdd 0 {vdd}
VBIAS bias_source 0 {vbias}
XRFEED bias_source vb 0 rppd w=1u l=3.6u
XCFEED vb 0 cap_cmim w=36.5u l=36.5u
VOFF off_source 0 0
ROFF off_source bias_off 1k

XDUT vdd 0 gp gn vb bias_off fd_input_lo

* DIFFERENTIAL DRIVE
* 50 ohm legs, AC-coupled so the gates keep the bias that the cell sets.
VDRIVEP drive_p 0 dc 0 ac 0.5
VDRIVEN drive_n 0 dc 0 ac 0.5 180
RSOURCEP drive_p couple_p 50
RSOURCEN drive_n couple_n 50
CBLOCKP couple_p sense_p 20p
CBLOCKN couple_n sense_n 20p
VSENSEP sense_p gp 0
VSENSEN sense_n gn 0

.control
save v(gp) v(gn) i(vsensep) i(vsensen)

* GATE BIAS
op
let vgate = 1e9
let vgate = (v(gp) + v(gn)) / 2
if vgate < 1e8
  echo "gate_v = $&vgate"
end

* TERMINATION AT THE CARRIER
* Half the differential impedance, the load that each leg of the match sees.
ac lin 1 450e6 450e6
let zgate = v(gp, gn) / (i(vsensep) - i(vsensen))
let term = -1
let term = real(zgate)
let reactance = imag(zgate)
if term > 0 and term < 1e5
  echo "term_ohm = $&term"
  echo "term_x_ohm = $&reactance"
else
  echo "error: termination not measured"
end
.endc
.end
