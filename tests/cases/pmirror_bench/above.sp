* Pfet mirror stand-in above four
* IN sits 2 uA * 300 kOhm = 0.6 V below VDD, and OUT sources
* 13.4 uS * (V(VDD) - V(IN)), which is 4.02 times the input current.
.subckt pfet_mirror4 IN OUT VDD
Rin VDD IN 300k
Gout VDD OUT VDD IN 13.4u
.ends
