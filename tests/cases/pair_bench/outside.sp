* Pair stand-in with an offset outside the sweep
* Gate B is seen 30 mV high, so the drain currents would be equal at +30 mV,
* beyond the bench's sweep of the gate difference.
.subckt nfet_pair DA DB GA GB S VSS
Vshift GBS GB 30m
Ga DA S GA S 100u
Gb DB S GBS S 100u
.ends
