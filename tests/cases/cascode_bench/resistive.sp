* Resistive cascode stand-in
* IN sits at 5 uA * 100 kOhm = 0.5 V. OUT sinks 10 uS * V(IN) = 5 uA in parallel
* with 20 MOhm, so it draws 5.06 uA at 1.2 V.
.subckt nfet_cascode IN OUT VCAS VSS
Rin IN VSS 100k
Gout OUT VSS IN VSS 10u
Rout OUT VSS 20Meg
.ends
