* LO SOURCES, I AND Q, 50 OHM A LEG, AC-COUPLED
* LOQ lags LOI by 45 degrees, which is 90 degrees at 2f_LO.
.param lo_q_phase=-45
VLOIP sloip 0 dc 0 sin(0 {vlo} 450e6 0 0 0)
VLOIN sloin 0 dc 0 sin(0 {-vlo} 450e6 0 0 0)
VLOQP sloqp 0 dc 0 sin(0 {vlo} 450e6 0 0 {lo_q_phase})
VLOQN sloqn 0 dc 0 sin(0 {-vlo} 450e6 0 0 {lo_q_phase})
RSLOIP sloip aloip 50
RSLOIN sloin aloin 50
RSLOQP sloqp aloqp 50
RSLOQN sloqn aloqn 50
CBLOIP aloip loip 20p
CBLOIN aloin loin 20p
CBLOQP aloqp loqp 20p
CBLOQN aloqn loqn 20p

* NEXT STAGES, 2 KOHM AND 2 PF A CHANNEL
XRLOADI ifip ifin 0 rppd w=1u l=7.5u
XCLOADI ifip ifin cap_cmim w=36.5u l=36.5u
XRLOADQ ifqp ifqn 0 rppd w=1u l=7.5u
XCLOADQ ifqp ifqn cap_cmim w=36.5u l=36.5u
