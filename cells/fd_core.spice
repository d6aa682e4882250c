.subckt fd_core VDD VSS LOGP LOGN RFGP RFGN IFMP IFMN XCM TAP PB
* MOS junction areas are left at zero, so the kit model computes as, ad, ps and pd.

* LO PAIR, FREQUENCY DOUBLER
* Drains joined at COM, so the LO fundamental cancels there and the pair draws pulses at 2f_LO.
XMLOP COM LOGP VSS VSS sg13_lv_nmos w=14u l=0.13u ng=8   ; 1.75 um fingers, even count for ABBA, about 0.55 mA mean with the LO on at tt
XMLON COM LOGN VSS VSS sg13_lv_nmos w=14u l=0.13u ng=8

* RF NMOS PAIR ON COM
XMRNP IFMN RFGP COM VSS sg13_lv_nmos w=30u l=0.13u ng=12  ; shortest L, its Cgs carries COM's 2f_LO swing into the RF port
XMRNN IFMP RFGN COM VSS sg13_lv_nmos w=30u l=0.13u ng=12

* RF PMOS PAIR, CURRENT REUSE
XMRPP IFMN PGP VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12   ; long L for flicker noise at 5 MHz and load resistance
XMRPN IFMP PGN VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12
* Every MIM is written top plate first, as drawn. The coupling caps keep their bottom plates on the RF gates.
XCCP PGP RFGP cap_cmim w=26u l=26u                        ; 1 pF RF coupling to the PMOS gate
XCCN PGN RFGN cap_cmim w=26u l=26u
* PB is tied to TAP at the top. It is a port of its own so that a bench can open the CM loop there.
XRBP PGP PB VSS rppd w=1u l=2u                            ; 0.6 kohm self-bias, keeps the gate pole of the CM loop high
XRBN PGN PB VSS rppd w=1u l=2u

* LOADS TO THE COMMON-MODE TAP
XRLP IFMP XCM VSS rppd w=1u l=20u                         ; about 5.3 kohm, carries only the trim bleed
XRLN IFMN XCM VSS rppd w=1u l=20u

* IF NODE CAPACITORS
XCMP IFMP VSS cap_cmim w=42u l=42u                        ; 2.6 pF, holds the 2f_LO charge pulses to about 20 mV
XCMN IFMN VSS cap_cmim w=42u l=42u
* Feed-forward from each IF node to TAP bypasses the load and shift resistors, to keep CM loop phase margin.
XCFP IFMP TAP cap_cmim w=26u l=26u                        ; 1 pF, differential signal cancels at TAP
XCFN IFMN TAP cap_cmim w=26u l=26u
.ends fd_core
