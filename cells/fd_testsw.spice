.subckt fd_testsw VDD VSS TEST_EN SNS_LO SNS_RF BIAS_OFF_IN RD_IF LOGP LOGN RFGP RFGN IFMP IFMN ATBP ATBN BIAS_OFF

* TEST_EN PULL-DOWN
XMPD TEST_EN VDD VSS VSS sg13_lv_nmos w=0.15u l=8u   ; narrow and long, 3.3 uA at 1.32 V fast_hot

* LO TAP GATING
XMLN1 lo_off TEST_EN lo_stack VSS sg13_lv_nmos w=0.5u l=0.13u   ; nand stack, min size
XMLN2 lo_stack SNS_LO VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; nand stack, min size
XMLP1 lo_off TEST_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; nand pull-up, holds off while TEST_EN is low
XMLP2 lo_off SNS_LO VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; nand pull-up, min size
XMLN3 lo_on lo_off VSS VSS sg13_lv_nmos w=0.3u l=2u             ; weak fall, shunt is on before the series gates drop
XMLP3 lo_on lo_off VDD VDD sg13_lv_pmos w=1u l=0.13u            ; series gates rise fast
XMLN4 lo_hold lo_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; shunt turns on at once
XMLP4 lo_hold lo_off VDD VDD sg13_lv_pmos w=0.15u l=2u          ; weak rise, shunt turns off after the series gates are up
XMLN5 lo_shunt lo_hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; shunt gate driver
XMLP5 lo_shunt lo_hold VDD VDD sg13_lv_pmos w=1u l=0.13u        ; shunt gate driver, fast rise

* RF TAP GATING
XMRN1 rf_off TEST_EN rf_stack VSS sg13_lv_nmos w=0.5u l=0.13u   ; as LO tap
XMRN2 rf_stack SNS_RF VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; as LO tap
XMRP1 rf_off TEST_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; as LO tap
XMRP2 rf_off SNS_RF VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; as LO tap
XMRN3 rf_on rf_off VSS VSS sg13_lv_nmos w=0.3u l=2u             ; as LO tap
XMRP3 rf_on rf_off VDD VDD sg13_lv_pmos w=1u l=0.13u            ; as LO tap
XMRN4 rf_hold rf_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; as LO tap
XMRP4 rf_hold rf_off VDD VDD sg13_lv_pmos w=0.15u l=2u          ; as LO tap
XMRN5 rf_shunt rf_hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; as LO tap
XMRP5 rf_shunt rf_hold VDD VDD sg13_lv_pmos w=1u l=0.13u        ; as LO tap

* IF TAP GATING
XMIN1 if_off TEST_EN if_stack VSS sg13_lv_nmos w=0.5u l=0.13u   ; as LO tap
XMIN2 if_stack RD_IF VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; as LO tap
XMIP1 if_off TEST_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; as LO tap
XMIP2 if_off RD_IF VDD VDD sg13_lv_pmos w=0.5u l=0.13u          ; as LO tap
XMIN3 if_on if_off VSS VSS sg13_lv_nmos w=0.3u l=2u             ; as LO tap
XMIP3 if_on if_off VDD VDD sg13_lv_pmos w=1u l=0.13u            ; as LO tap
XMIN4 if_hold if_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; as LO tap
XMIP4 if_hold if_off VDD VDD sg13_lv_pmos w=0.15u l=2u          ; as LO tap
XMIN5 if_shunt if_hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; as LO tap
XMIP5 if_shunt if_hold VDD VDD sg13_lv_pmos w=1u l=0.13u        ; as LO tap

* BIAS_OFF GATING
XMBN1 bias_off_b TEST_EN bias_stack VSS sg13_lv_nmos w=0.5u l=0.13u   ; nand stack, min size
XMBN2 bias_stack BIAS_OFF_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; nand stack, min size
XMBP1 bias_off_b TEST_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u          ; nand pull-up, min size
XMBP2 bias_off_b BIAS_OFF_IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u      ; nand pull-up, min size
XMBN3 BIAS_OFF bias_off_b VSS VSS sg13_lv_nmos w=1u l=0.13u           ; drives 20 fF in well under 1 ns
XMBP3 BIAS_OFF bias_off_b VDD VDD sg13_lv_pmos w=2u l=0.13u           ; twice the NMOS for equal edges

* LO TAP
* The LO legs are NMOS only, because the PMOS never conducts at 0.3 to 0.45 V.
* Switch junction areas, which set the node loading and the bus leakage, are computed by the kit model (as, ad, ps, pd left at zero).
XRLP LOGP lo_p_in VSS rppd w=0.5u l=33.2u             ; 17 kohm, sets the 905 MHz load, limited by read error at slow_cold
XCLP lo_p_in VSS cap_cmim w=36.5u l=36.5u             ; 2 pF, leaves 5 mV of LO ripple so the switch cannot rectify it
XSLP1N lo_p_in lo_on lo_p_mid VSS sg13_lv_nmos w=8u l=0.3u ng=2     ; L=0.3 has the lower Vt at slow_cold
XSLPSH lo_p_mid lo_shunt VSS VSS sg13_lv_nmos w=2u l=0.13u          ; absorbs gate kick at tap edges
XSLP2N lo_p_mid lo_on ATBP VSS sg13_lv_nmos w=16u l=0.13u ng=4      ; min L leaks least onto the bus at fast_hot

XRLN LOGN lo_n_in VSS rppd w=0.5u l=33.2u             ; as LOGP
XCLN lo_n_in VSS cap_cmim w=36.5u l=36.5u             ; as LOGP
XSLN1N lo_n_in lo_on lo_n_mid VSS sg13_lv_nmos w=8u l=0.3u ng=2     ; as LOGP
XSLNSH lo_n_mid lo_shunt VSS VSS sg13_lv_nmos w=2u l=0.13u          ; as LOGP
XSLN2N lo_n_mid lo_on ATBN VSS sg13_lv_nmos w=16u l=0.13u ng=4      ; as LOGP

* RF TAP
XRRP RFGP rf_p_in VSS rppd w=0.5u l=9.5u              ; 5 kohm, small against 1/wC of the off switch
XSRP1N rf_p_in rf_on rf_p_mid VSS sg13_lv_nmos w=8u l=0.3u ng=2     ; carries 0.5 V at slow_cold
XSRP1P rf_p_in rf_off rf_p_mid VDD sg13_lv_pmos w=6u l=0.13u ng=2   ; carries 0.7 V, about 8 fF on the node with the NMOS (model junctions)
XSRPSH rf_p_mid rf_shunt VSS VSS sg13_lv_nmos w=2u l=0.13u          ; as LO tap
XSRP2N rf_p_mid rf_on ATBP VSS sg13_lv_nmos w=4u l=0.13u ng=2       ; narrow, balances slow_cold Ron against bus leakage
XSRP2P rf_p_mid rf_off ATBP VDD sg13_lv_pmos w=6u l=0.13u ng=2      ; PMOS leaks little, so it can be wide

XRRN RFGN rf_n_in VSS rppd w=0.5u l=9.5u              ; as RFGP
XSRN1N rf_n_in rf_on rf_n_mid VSS sg13_lv_nmos w=8u l=0.3u ng=2     ; as RFGP
XSRN1P rf_n_in rf_off rf_n_mid VDD sg13_lv_pmos w=6u l=0.13u ng=2   ; as RFGP
XSRNSH rf_n_mid rf_shunt VSS VSS sg13_lv_nmos w=2u l=0.13u          ; as RFGP
XSRN2N rf_n_mid rf_on ATBN VSS sg13_lv_nmos w=4u l=0.13u ng=2       ; as RFGP
XSRN2P rf_n_mid rf_off ATBN VDD sg13_lv_pmos w=6u l=0.13u ng=2      ; as RFGP

* IF TAP
XRIP IFMP if_p_in VSS rppd w=0.5u l=9.5u              ; 5 kohm, 95 nA meter current at 0.95 V
XSIP1N if_p_in if_on if_p_mid VSS sg13_lv_nmos w=8u l=0.3u ng=2     ; carries 0.45 V
XSIP1P if_p_in if_off if_p_mid VDD sg13_lv_pmos w=6u l=0.13u ng=2   ; carries 0.95 V
XSIPSH if_p_mid if_shunt VSS VSS sg13_lv_nmos w=2u l=0.13u          ; as LO tap
XSIP2N if_p_mid if_on ATBP VSS sg13_lv_nmos w=4u l=0.13u ng=2       ; as RF tap
XSIP2P if_p_mid if_off ATBP VDD sg13_lv_pmos w=6u l=0.13u ng=2      ; as RF tap

XRIN IFMN if_n_in VSS rppd w=0.5u l=9.5u              ; as IFMP
XSIN1N if_n_in if_on if_n_mid VSS sg13_lv_nmos w=8u l=0.3u ng=2     ; as IFMP
XSIN1P if_n_in if_off if_n_mid VDD sg13_lv_pmos w=6u l=0.13u ng=2   ; as IFMP
XSINSH if_n_mid if_shunt VSS VSS sg13_lv_nmos w=2u l=0.13u          ; as IFMP
XSIN2N if_n_mid if_on ATBN VSS sg13_lv_nmos w=4u l=0.13u ng=2       ; as IFMP
XSIN2P if_n_mid if_off ATBN VDD sg13_lv_pmos w=6u l=0.13u ng=2      ; as IFMP

.ends fd_testsw
