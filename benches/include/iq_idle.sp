* TEST PORTS IN NORMAL OPERATION
RTEST_EN ten 0 1k
RSNS_LO snslo 0 1k
RSNS_RF snsrf 0 1k
RBIAS_OFF boff 0 1k
RRD_IF rdif 0 1k
RATBP atbp 0 10meg
RATBN atbn 0 10meg
RATBQP atbqp 0 10meg
RATBQN atbqn 0 10meg
