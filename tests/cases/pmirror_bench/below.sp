* Pfet mirror stand-in below four
* IN sits 2 uA * 250 kOhm = 0.5 V below VDD. OUT sources 15.6 uS * (V(VDD) - V(IN)),
* which is 3.9 times the input current, plus (V(VDD) - V(OUT)) / 5 MOhm, so the
* figure also depends on OUT being held at V(IN).
.subckt pfet_mirror4 IN OUT VDD
Rin VDD IN 250k
Gout VDD OUT VDD IN 15.6u
Rout VDD OUT 5Meg
.ends
