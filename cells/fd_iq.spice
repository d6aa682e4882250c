.subckt fd_iq_open VDD VSS RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IBIAS TRIM0 TRIM1 TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF ATBP ATBN ATBQP ATBQN TAPI PBI TAPQ PBQ
* PORT MATCHES, LUMPED
* Both cores hang on one RF gate node, so the second PMOS coupling branch (about 0.63 kohm at 905 MHz)
* sits beside the 293 ohm termination and the gate resistance falls to about 152 ohm.
XMRFP RFP RFGP VSS fd_match L=12.6n C=0.85p f0=905e6    ; 50 ohm to about 152 ohm, Q 1.43, shunt takes the second core's gate capacitance
XMRFN RFN RFGN VSS fd_match L=12.6n C=0.85p f0=905e6
XMLOIP LOIP LOGIP VSS fd_match L=39.5n C=2.3p f0=450e6  ; the single mixer's LO match, one core a port
XMLOIN LOIN LOGIN VSS fd_match L=39.5n C=2.3p f0=450e6
XMLOQP LOQP LOGQP VSS fd_match L=39.5n C=2.3p f0=450e6
XMLOQN LOQN LOGQN VSS fd_match L=39.5n C=2.3p f0=450e6

* GATE BIAS AND TERMINATION
XINRF VDD VSS RFGP RFGN VBRN BIAS_OFF fd_input_rf
XINLOI VDD VSS LOGIP LOGIN VBLO BIAS_OFF fd_input_lo
XINLOQ VDD VSS LOGQP LOGQN VBLO BIAS_OFFQ fd_input_lo

* MIXER CORES AND TRIM
* One trim code sets both shifts.
XCOREI VDDCI VSS LOGIP LOGIN RFGP RFGN IFMIP IFMIN XCMI TAPI PBI fd_core
XCOREQ VDDCQ VSS LOGQP LOGQN RFGP RFGN IFMQP IFMQN XCMQ TAPQ PBQ fd_core
XTRIMI VDD VSS XCMI TAPI TRIM0 TRIM1 VTR fd_trim
XTRIMQ VDD VSS XCMQ TAPQ TRIM0 TRIM1 VTR fd_trim

* IF BUFFERS AND BIAS
* Each buffer has its own VBUF leg, because four gate resistors on one VBUF source settle a third slower.
XBUFI VDD VSS IFMIP IFMIN IFIP IFIN VBUF VSINK fd_ifbuf
XBUFQ VDD VSS IFMQP IFMQN IFQP IFQN VBUFQ VSINK fd_ifbuf
XBIAS VDD VSS IBIAS VBLO VBRN VBUF VSINK VTR VBUFQ fd_bias

* TEST SWITCHES
* Each core is read onto its own bus pair in the same controller states. The RF gates carry both RF taps.
XTSWI VDD VSS TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF LOGIP LOGIN RFGP RFGN IFMIP IFMIN ATBP ATBN BIAS_OFF fd_testsw
XTSWQ VDD VSS TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF LOGQP LOGQN RFGP RFGN IFMQP IFMQN ATBQP ATBQN BIAS_OFFQ fd_testsw

* ESTIMATED WIRE LOADS
* The cores are mirrored about the RF gate axis, with the RF matches at one end of the axis and the LO
* matches at the outer edges. About 0.1 fF per um of Metal2 to Metal4 over substrate.
RWVDDCI VDD VDDCI 1                ; core supply straps, also read by the benches for each stack current
RWVDDCQ VDD VDDCQ 1
CWRFGP RFGP VSS 60f                ; 300 um from the match to the axis, then 150 um to each core
CWRFGN RFGN VSS 60f
CWLOGIP LOGIP VSS 30f              ; 300 um from each LO match to its core
CWLOGIN LOGIN VSS 30f
CWLOGQP LOGQP VSS 30f
CWLOGQN LOGQN VSS 30f
CWIFMIP IFMIP VSS 20f              ; core to buffer and test switch
CWIFMIN IFMIN VSS 20f
CWIFMQP IFMQP VSS 20f
CWIFMQN IFMQN VSS 20f
CWIFIP IFIP VSS 30f                ; buffer to the block edge
CWIFIN IFIN VSS 30f
CWIFQP IFQP VSS 30f
CWIFQN IFQN VSS 30f
CWTAPI TAPI VSS 10f
CWTAPQ TAPQ VSS 10f
CWXCMI XCMI VSS 10f
CWXCMQ XCMQ VSS 10f
.ends fd_iq_open

* PAIR TOP
* Both CM loops close here. fd_iq_open keeps each TAP and PB apart for the loop-gain bench.
.subckt fd_iq VDD VSS RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IBIAS TRIM0 TRIM1 TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF ATBP ATBN ATBQP ATBQN
XTOP VDD VSS RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IBIAS TRIM0 TRIM1 TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF ATBP ATBN ATBQP ATBQN TAPI TAPI TAPQ TAPQ fd_iq_open
.ends fd_iq
