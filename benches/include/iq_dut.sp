XDUT vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn ibias trim0 trim1 ten snslo snsrf boff rdif atbp atbn atbqp atbqn fd_iq
