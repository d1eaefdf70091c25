* Array stand-in with bit 5 just under the compliance limit
* A 17.4 MOhm resistor on N5 adds 0.43 V / 17.4 MOhm = 24.71 nA from 0.57 to 1.0 V.
.subckt dac6_array N0 N1 N2 N3 N4 N5 IREF ICAS VSS
xbias IREF ICAS VSS dac6_bias_standin
G0 N0 VSS IREF VSS 2.5u
G1 N1 VSS IREF VSS 5u
G2 N2 VSS IREF VSS 10u
G3 N3 VSS IREF VSS 20u
G4 N4 VSS IREF VSS 40u
G5 N5 VSS IREF VSS 80u
R5 N5 VSS 17.4Meg
.ends
