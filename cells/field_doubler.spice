.subckt field_doubler_open VDD VSS RFP RFN LOP LON IFP IFN IBIAS TRIM0 TRIM1 TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF ATBP ATBN TAP PB
* PORT MATCHES, LUMPED
* The inductors stand outside the drawn core, with their Q 8 loss.
XMRFP RFP RFGP VSS fd_match L=15.2n C=1.0p f0=905e6     ; 50 ohm to about 200 ohm at 905 MHz
XMRFN RFN RFGN VSS fd_match L=15.2n C=1.0p f0=905e6
XMLOP LOP LOGP VSS fd_match L=39.5n C=2.3p f0=450e6     ; 50 ohm to about 250 ohm at 450 MHz
XMLON LON LOGN VSS fd_match L=39.5n C=2.3p f0=450e6

* GATE BIAS AND TERMINATION
XINRF VDD VSS RFGP RFGN VBRN BIAS_OFF fd_input_rf
XINLO VDD VSS LOGP LOGN VBLO BIAS_OFF fd_input_lo   ; lower gate resistance, the LO gates and source blocks charge through it at power-up

* MIXER CORE AND TRIM
XCORE VDDC VSS LOGP LOGN RFGP RFGN IFMP IFMN XCM TAP PB fd_core
XTRIM VDD VSS XCM TAP TRIM0 TRIM1 VTR fd_trim

* IF BUFFER, BIAS, TEST
XBUF VDD VSS IFMP IFMN IFP IFN VBUF VSINK fd_ifbuf
XBIAS VDD VSS IBIAS VBLO VBRN VBUF VSINK VTR VBUF fd_bias   ; both buffer legs on the one buffer
XTSW VDD VSS TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF LOGP LOGN RFGP RFGN IFMP IFMN ATBP ATBN BIAS_OFF fd_testsw

* ESTIMATED WIRE LOADS
* Estimates for a compact floor plan, about 0.1 fF per um of Metal2 to Metal4 over substrate.
RWVDDC VDD VDDC 1                  ; core supply strap, also read by the benches for the stack current
CWRFGP RFGP VSS 30f                ; 300 um from the match to the core
CWRFGN RFGN VSS 30f
CWLOGP LOGP VSS 30f
CWLOGN LOGN VSS 30f
CWIFMP IFMP VSS 20f                ; core to buffer and test switch
CWIFMN IFMN VSS 20f
CWIFP IFP VSS 30f                  ; buffer to the block edge
CWIFN IFN VSS 30f
CWTAP TAP VSS 10f
CWXCM XCM VSS 10f
.ends field_doubler_open

* PRODUCT TOP
* The CM loop closes here. field_doubler_open keeps TAP and PB apart for the loop-gain bench.
.subckt field_doubler VDD VSS RFP RFN LOP LON IFP IFN IBIAS TRIM0 TRIM1 TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF ATBP ATBN
XTOP VDD VSS RFP RFN LOP LON IFP IFN IBIAS TRIM0 TRIM1 TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF ATBP ATBN TAP TAP field_doubler_open
.ends field_doubler
