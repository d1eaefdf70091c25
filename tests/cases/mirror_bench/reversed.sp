* Reversed mirror stand-in
* IN sits at 2 uA * 250 kOhm = 0.5 V, and OUT sources 16 uS * V(IN) = 8 uA instead
* of sinking it.
.subckt nfet_mirror4 IN OUT VSS
Rin IN VSS 250k
Gout VSS OUT IN VSS 16u
.ends
