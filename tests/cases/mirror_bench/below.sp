* Mirror stand-in below four
* IN sits at 2 uA * 250 kOhm = 0.5 V. OUT sinks 15.6 uS * V(IN), which is 3.9 times
* the input current, plus V(OUT) / 5 MOhm, so the figure also depends on OUT being
* held at V(IN).
.subckt nfet_mirror4 IN OUT VSS
Rin IN VSS 250k
Gout OUT VSS IN VSS 15.6u
Rout OUT VSS 5Meg
.ends
