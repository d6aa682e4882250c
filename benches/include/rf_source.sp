* RF SOURCE, 50 OHM A LEG, AC-COUPLED
* Each leg's open-circuit amplitude equals the available differential amplitude.
VRFP srfp 0 dc 0 sin(0 {vrf} {frf})
VRFN srfn 0 dc 0 sin(0 {-vrf} {frf})
RSRFP srfp arfp 50
RSRFN srfn arfn 50
CBRFP arfp rfp 20p
CBRFN arfn rfn 20p
