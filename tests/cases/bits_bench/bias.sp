* Bias stand-in of the dac6 array
* Each reference current lands in its own resistor, so IREF (the VBN line)
* sits at 16 uA * 25 kOhm = 0.4 V and ICAS (the VCAS line) at 4 uA * 200 kOhm = 0.8 V.
* Every bit stand-in sinks 2.5 uS * V(IREF) a unit, 1 uA at 0.4 V.
.subckt dac6_bias_standin IREF ICAS VSS
Rref IREF VSS 25k
Rcas ICAS VSS 200k
.ends
