.subckt fd_ifbuf VDD VSS IFMP IFMN IFP IFN VBUF VSINK

* INPUT COUPLING
* Bottom plates on the IF nodes, which carry 2.6 pF already, so the plate's substrate capacitance
* does not divide the signal at the follower gates.
XCP GP IFMP cap_cmim w=36.5u l=36.5u   ; 2 pF, large against the 0.07 pF gate load so the divider loses under 0.3 dB
XCN GN IFMN cap_cmim w=36.5u l=36.5u   ; 2 pF, large against the 0.07 pF gate load so the divider loses under 0.3 dB
* The gates must reach VBUF within 5 mV in 5 us at slow_cold, where rhigh is highest, and the
* high-pass corner must stay near 1 MHz at fast_hot, where rhigh is lowest.
XRP VBUF GP VSS rhigh w=0.5u l=39u     ; 0.13 Mohm, high-pass corner 0.6 MHz at tt and 1.0 MHz at fast_hot
XRN VBUF GN VSS rhigh w=0.5u l=39u     ; 0.13 Mohm, high-pass corner 0.6 MHz at tt and 1.0 MHz at fast_hot

* FOLLOWERS
* The body sits at VSS, so the follower loses about 3 dB into the 1 kohm half load whatever its width.
XMFP VDD GP IFP VSS sg13_lv_nmos w=100u l=0.13u ng=10   ; 10 um fingers, wider gains nothing against the body effect, model computes as and ad
XMFN VDD GN IFN VSS sg13_lv_nmos w=100u l=0.13u ng=10   ; 10 um fingers, wider gains nothing against the body effect, model computes as and ad

* SINKS
XMSP IFP VSINK VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24   ; 24 fingers of the 2u/0.5u reference for 0.24 mA, the least for -3.5 dB at fast_hot
XMSN IFN VSINK VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24   ; 24 fingers of the 2u/0.5u reference for 0.24 mA, the least for -3.5 dB at fast_hot
.ends
