* Array stand-in with a bit 5 current that falls with N5 up to 1.05 V
* Gfall takes 50 nA/V off bit 5, so it falls by 21.5 nA from 0.57 to 1.0 V. Above 1.05 V
* Bramp adds 2 uA/V, which the compliance must not see, 0.3 uA at 1.2 V.
.subckt dac6_array N0 N1 N2 N3 N4 N5 IREF ICAS VSS
xbias IREF ICAS VSS dac6_bias_standin
G0 N0 VSS IREF VSS 2.5u
G1 N1 VSS IREF VSS 5u
G2 N2 VSS IREF VSS 10u
G3 N3 VSS IREF VSS 20u
G4 N4 VSS IREF VSS 40u
G5 N5 VSS IREF VSS 80u
Gfall N5 VSS N5 VSS -50n
Bramp N5 VSS I = 2u * max(V(N5) - 1.05, 0)
.ends
