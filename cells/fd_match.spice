.subckt fd_match A B VSS L=15.2n C=1p f0=905e6
* INDUCTOR, Q 8 AT ITS OWN FREQUENCY
* The series inductor is the one lumped part of the IP and stays outside the drawn core.
LS A N1 {L}
RS N1 B {2*3.14159265*f0*L/8}                       ; series loss for Q = 8 at f0

* SHUNT CAPACITOR
XCM B VSS cap_cmim w={sqrt(C/1.5e-15)*1e-6} l={sqrt(C/1.5e-15)*1e-6}   ; square MIM at 1.5 fF/um2, gate-side shunt
.ends fd_match
