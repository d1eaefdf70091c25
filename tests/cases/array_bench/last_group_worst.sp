* Array stand-in with group 4 furthest from its share
* Each group sinks 10 uS * V(G) a unit, group 1 0.1 percent more and group 4
* 0.6 percent less, so the bench's servo holds the total at 25 uA.
.subckt nfet_array5 D0 D1 D2 D3 D4 G VSS
G0 D0 VSS G VSS 10u
G1 D1 VSS G VSS 20.02u
G2 D2 VSS G VSS 40u
G3 D3 VSS G VSS 80u
G4 D4 VSS G VSS 99.4u
.ends
