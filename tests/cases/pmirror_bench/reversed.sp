* Reversed pfet mirror stand-in
* IN sits 2 uA * 250 kOhm = 0.5 V below VDD, and OUT sinks 16 uS * (V(VDD) - V(IN))
* = 8 uA instead of sourcing it.
.subckt pfet_mirror4 IN OUT VDD
Rin VDD IN 250k
Gout OUT VDD VDD IN 16u
.ends
