.subckt fd_ifbuf VDD VSS IFMP IFMN IFP IFN VBUF VSINK

* INPUT COUPLING
XCP IFMP GP cap_cmim w=36.5u l=36.5u   ; 2 pF, large against the 0.07 pF gate load so the divider loses under 0.3 dB
XCN IFMN GN cap_cmim w=36.5u l=36.5u   ; 2 pF, large against the 0.07 pF gate load so the divider loses under 0.3 dB
XRP VBUF GP VSS rhigh w=0.5u l=60u     ; 0.2 Mohm, RC of 0.4 us lets the mixer settle within 5 us and passes 5 MHz
XRN VBUF GN VSS rhigh w=0.5u l=60u     ; 0.2 Mohm, RC of 0.4 us lets the mixer settle within 5 us and passes 5 MHz

* FOLLOWERS
XMFP VDD GP IFP VSS sg13_lv_nmos w=100u l=0.13u ng=10   ; gm/Id near 19 at 0.3 mA against the 1 kohm half load, model computes as and ad
XMFN VDD GN IFN VSS sg13_lv_nmos w=100u l=0.13u ng=10   ; gm/Id near 19 at 0.3 mA against the 1 kohm half load, model computes as and ad

* SINKS
XMSP IFP VSINK VSS VSS sg13_lv_nmos w=60u l=0.5u ng=30   ; 30 fingers of the 2u/0.5u reference for 0.3 mA, model computes as and ad
XMSN IFN VSINK VSS VSS sg13_lv_nmos w=60u l=0.5u ng=30   ; 30 fingers of the 2u/0.5u reference for 0.3 mA, model computes as and ad
.ends
