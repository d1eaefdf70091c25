* Bias slice stand-in
* Each reference current lands in its own resistor, so IREF (the VBN line)
* sits at IREF * 100 kOhm and ICAS (the VCAS line) at 4 uA * 200 kOhm = 0.8 V.
.subckt dac6_bias IREF ICAS VSS
Rref IREF VSS 100k
Rcas ICAS VSS 200k
.ends
