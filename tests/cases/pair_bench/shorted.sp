* Shorted pair stand-in
* A zero-volt source from DA to DB closes a loop with the bench's drain meters, so
* the sweep cannot solve.
.subckt nfet_pair DA DB GA GB S VSS
Vshort DA DB 0
Ga DA S GA S 100u
Gb DB S GB S 100u
.ends
