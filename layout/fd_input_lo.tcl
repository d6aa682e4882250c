# The LO cell differs from the RF cell only in its resistor lengths.
set cell fd_input_lo
set bias_length 9.5
set term_length 1.65
source [file join [file dirname [info script]] fd_input_rf.tcl]
