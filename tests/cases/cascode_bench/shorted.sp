* Shorted cascode stand-in
* A zero-volt source across OUT fights the bench's output source, so the sweep
* cannot solve.
.subckt nfet_cascode IN OUT VCAS VSS
Rin IN VSS 100k
Vshort OUT VSS 0
.ends
