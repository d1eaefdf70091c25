* Array stand-in with bit 0 furthest from its weight, above it
* Bit 0 sinks 0.6 percent more than 1 uA and bit 5 0.4 percent less than 32 uA.
.subckt dac6_array N0 N1 N2 N3 N4 N5 IREF ICAS VSS
xbias IREF ICAS VSS dac6_bias_standin
G0 N0 VSS IREF VSS 2.515u
G1 N1 VSS IREF VSS 5u
G2 N2 VSS IREF VSS 10u
G3 N3 VSS IREF VSS 20u
G4 N4 VSS IREF VSS 40u
G5 N5 VSS IREF VSS 79.68u
.ends
