* Mirror stand-in above four
* IN sits at 2 uA * 300 kOhm = 0.6 V, and OUT sinks 13.4 uS * V(IN), which is
* 4.02 times the input current.
.subckt nfet_mirror4 IN OUT VSS
Rin IN VSS 300k
Gout OUT VSS IN VSS 13.4u
.ends
