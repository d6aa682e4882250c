* NEXT STAGE, 2 KOHM AND 2 PF
XRLOAD ifp ifn 0 rppd w=1u l=7.5u
XCLOAD ifp ifn cap_cmim w=36.5u l=36.5u
