* Shorted pfet mirror stand-in
* A zero-volt source from OUT to IN closes a loop with the bench's hold sources,
* so the operating point cannot solve.
.subckt pfet_mirror4 IN OUT VDD
Rin VDD IN 300k
Vshort OUT IN 0
.ends
