.subckt fd_bias VDD VSS IBIAS VBLO VBRN VBUF VSINK VTR VBUFQ
* MOS junction areas are left at zero, so the kit model computes as, ad, ps and pd from w and ng.

* REFERENCE
* The l=0.5u unit changes its current by about 6 % per 100 mV of drain voltage, so its copy into the
* PMOS diode is cascoded from IBIAS. This keeps the ratio and the supply rejection, and puts
* IBIAS one Vgs above VSINK.
XMREF VSINK VSINK VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1      ; VSINK unit, master of every NMOS copy
XMCASD IBIAS IBIAS VSINK VSS sg13_lv_nmos w=16u l=0.5u ng=4  ; cascode bias, half the density of XMCAS for 0.1 V margin at slow_cold
XMNP ncas VSINK VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1        ; unit copy, 10 uA into the PMOS diode
XMCAS pgate IBIAS ncas VSS sg13_lv_nmos w=8u l=0.5u ng=4     ; holds the XMNP drain near VSINK

* PMOS MIRROR
XMPREF pgate pgate VDD VDD sg13_lv_pmos w=20u l=2u ng=5    ; 2 uA per 4 um finger, long L for output resistance
XMPLO vgslo pgate VDD VDD sg13_lv_pmos w=324u l=2u ng=81   ; 162 uA, 42 uA replica plus 120 uA drop current
XMPRF vbrnrep pgate VDD VDD sg13_lv_pmos w=208u l=2u ng=52  ; 104 uA, low overdrive leaves 0.2 V at slow_cold
XMPTR VTR pgate VDD VDD sg13_lv_pmos w=20u l=2u ng=5       ; 10 uA
XMPBUF vbufrep pgate VDD VDD sg13_lv_pmos w=20u l=2u ng=5  ; 10 uA
XMPBUFQ vbufrepq pgate VDD VDD sg13_lv_pmos w=20u l=2u ng=5  ; 10 uA for the second IF buffer

* LO GATE BIAS
* The LO and RF generators run at three and four times their first current. Their PMOS sources are what
* charge the 20 pF source blocks at power-up, and their output resistance sets the tail after that.
XMLOREP vgslo vgslo VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3     ; three 2 um LO fingers at 7 uA/um, the core draws 1.75 um at the same density
* The drop and replica resistors are repeated 1 um wide units, so the drop stays the same ratio of the
* 4.3 kohm unit that the LO replica was centred on.
XRLOA vgslo vblorep VSS rppd w=1u l=16.3u                     ; 4.3 kohm units, three in parallel, 0.17 V at 120 uA
XRLOB vgslo vblorep VSS rppd w=1u l=16.3u
XRLOC vgslo vblorep VSS rppd w=1u l=16.3u
XMLOSINK vblorep VSINK VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12  ; twelve unit fingers, 120 uA through the drop

* RF GATE BIAS
XMRFREP vbrnrep vbrnrep vcommon VSS sg13_lv_nmos w=8u l=0.13u ng=4  ; four RF fingers at 13 uA/um, body at VSS as in the mixer
XRRFA vcommon VSS VSS rppd w=1u l=30u                              ; 7.7 kohm units, four in parallel, 0.2 V like the mixer common node
XRRFB vcommon VSS VSS rppd w=1u l=30u
XRRFC vcommon VSS VSS rppd w=1u l=30u
XRRFD vcommon VSS VSS rppd w=1u l=30u

* TRIM REFERENCE
XMTR VTR VTR vtrsrc VSS sg13_lv_nmos w=2u l=1u ng=1      ; the leg the trim block copies
XRTR vtrsrc vtrsw VSS rppd w=1u l=38u                   ; 10 kohm, same geometry as the trim legs
XMTRSW vtrsw VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; stands for the trim switch, always on

* BUFFER GATE BIAS
* Each IF buffer of the I/Q pair has a leg of its own (VBUF for I, VBUFQ for Q). Four 0.13 Mohm gate
* resistors on one filter settle about a third slower and would miss the start-up budget at slow_cold.
XMBUF vbufrep vbufrep vbufsrc VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; diode at 5 uA/um
XRBUF vbufsrc VSS VSS rppd w=1u l=94u                             ; 24 kohm, VBUF moves 2.6 mV per um of length
XMBUFQ vbufrepq vbufrepq vbufsrcq VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; same diode and density as XMBUF
XRBUFQ vbufsrcq VSS VSS rppd w=1u l=94u                               ; same length as XRBUF, so VBUFQ tracks VBUF

* OUTPUT FILTERS
* The mixer hangs about 15 pF on each of VBLO and VBRN behind its 10 kohm gate resistors. The series
* resistors stay small, so that load does most of the filtering and the time constant stays under 0.3 us.
XRFLO vblorep VBLO VSS rppd w=1u l=1.7u    ; 0.5 kohm, the LO gate network does the filtering
XCFLO VBLO VSS cap_cmim w=36.5u l=36.5u    ; 2 pF
XRFRF vbrnrep VBRN VSS rppd w=1u l=3.6u    ; 1 kohm, the replica adds 2.5 kohm
XCFRF VBRN VSS cap_cmim w=36.5u l=36.5u    ; 2 pF
XRFBUF vbufrep VBUF VSS rhigh w=1u l=14u   ; 20 kohm, the IF buffer gate resistors are far larger
XCFBUF VBUF VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
XRFBUFQ vbufrepq VBUFQ VSS rhigh w=1u l=14u  ; 20 kohm, as XRFBUF
XCFBUFQ VBUFQ VSS cap_cmim w=36.5u l=36.5u   ; 2 pF

.ends fd_bias
