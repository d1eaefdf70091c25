* Falling cascode stand-in
* OUT sinks 5.1 uS * V(VCAS) less V(OUT) / 25 MOhm, so its current falls with OUT
* and is 5.052 uA at VCAS = 1.0 V and OUT = 1.2 V.
.subckt nfet_cascode IN OUT VCAS VSS
Rin IN VSS 100k
Gout OUT VSS VCAS VSS 5.1u
Gslope OUT VSS OUT VSS -40n
.ends
