XDUT vdd 0 rfp rfn lop lon ifp ifn ibias trim0 trim1 ten snslo snsrf boff rdif atbp atbn field_doubler
