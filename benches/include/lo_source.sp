* LO SOURCE, DIFFERENTIAL, 50 OHM A LEG, AC-COUPLED
VLOP slop 0 dc 0 sin(0 {vlo} 450e6)
VLON slon 0 dc 0 sin(0 {-vlo} 450e6)
RSLOP slop alop 50
RSLON slon alon 50
CBLOP alop lop 20p
CBLON alon lon 20p
