.subckt fd_trim VDD VSS XCM TAP TRIM0 TRIM1 VTR
* MOS junction areas are left at zero, so the kit model computes as, ad, ps and pd.

* SHIFT RESISTOR
XRSH XCM TAP VSS rppd w=1u l=20u           ; 5.3 kohm, 0.16 V shift at 30 uA

* BLEED LEGS, 10 UA EACH
* Each leg copies the degenerated reference in fd_bias, so the bleed is a resistor ratio times IBIAS.
* Every switch sits at the VSS end so that its gate sees the full supply.
XMB0 TAP VTR SB0 VSS sg13_lv_nmos w=2u l=1u   ; always on
XRB0 SB0 DB0 VSS rppd w=1u l=38u               ; R_tune segment, 10 kohm
XSB0 DB0 VDD VSS VSS sg13_lv_nmos w=2u l=0.13u   ; switch, full gate drive at VSS, Ron small against 10 kohm
XMB1 TAP VTR SB1 VSS sg13_lv_nmos w=2u l=1u   ; always on
XRB1 SB1 DB1 VSS rppd w=1u l=38u
XSB1 DB1 VDD VSS VSS sg13_lv_nmos w=2u l=0.13u
XMT0 TAP VTR ST0 VSS sg13_lv_nmos w=2u l=1u   ; TRIM0 leg
XRT0 ST0 DT0 VSS rppd w=1u l=38u
XST0 DT0 TRIM0 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMT1A TAP VTR ST1A VSS sg13_lv_nmos w=2u l=1u   ; TRIM1 legs, two units
XRT1A ST1A DT1A VSS rppd w=1u l=38u
XST1A DT1A TRIM1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMT1B TAP VTR ST1B VSS sg13_lv_nmos w=2u l=1u
XRT1B ST1B DT1B VSS rppd w=1u l=38u
XST1B DT1B TRIM1 VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends fd_trim
