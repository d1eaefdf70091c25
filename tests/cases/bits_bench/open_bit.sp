* Array stand-in with bit 2 open
* Nothing inside the array reaches N2, so bit 2 sinks no current.
.subckt dac6_array N0 N1 N2 N3 N4 N5 IREF ICAS VSS
xbias IREF ICAS VSS dac6_bias_standin
G0 N0 VSS IREF VSS 2.5u
G1 N1 VSS IREF VSS 5u
G3 N3 VSS IREF VSS 20u
G4 N4 VSS IREF VSS 40u
G5 N5 VSS IREF VSS 80u
.ends
