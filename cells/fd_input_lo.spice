.subckt fd_input_lo VDD VSS GP GN VB BIAS_OFF
* MOS junction areas are left at zero, so the kit model computes as, ad, ps and pd.

* BIAS SWITCH AT THE BIAS END
* The switch sits on the quiet bias line, never on the gates, which swing below VSS.
XMIP BIAS_OFF_B BIAS_OFF VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; small inverter, static control
XMIN BIAS_OFF_B BIAS_OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum, drives only the gate pair
XMSN VB BIAS_OFF_B VBS VSS sg13_lv_nmos w=4u l=0.13u          ; transmission gate, about 0.3 kohm so the tester's rppd reading is off by under 3%
XMSP VB BIAS_OFF VBS VDD sg13_lv_pmos w=8u l=0.13u           ; twice the NMOS for the upper bias levels

* GATE BIAS RESISTORS
XRBP VBS GP VSS rppd w=0.5u l=9.5u      ; 5 kohm, the LO gates and source blocks charge through it at power-up
XRBN VBS GN VSS rppd w=0.5u l=9.5u

* TERMINATION AT THE CARRIER
XRTP GP TP VSS rppd w=2u l=1.65u       ; about 237 ohm at tt with the heads, the LO match is set for 250 ohm
XCTP TP VSS cap_cmim w=60u l=60u           ; 5.4 pF, blocks DC so the bias line carries none
XRTN GN TN VSS rppd w=2u l=1.65u
XCTN TN VSS cap_cmim w=60u l=60u
.ends fd_input_lo
