* Shorted mirror stand-in
* A zero-volt source from OUT to IN closes a loop with the bench's hold sources,
* so the operating point cannot solve.
.subckt nfet_mirror4 IN OUT VSS
Rin IN VSS 300k
Vshort OUT IN 0
.ends
