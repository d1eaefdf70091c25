1:4 nfet mirror bench

* feed 2 uA into IN through a meter
Vdd vdd 0 {vdd}
Iin vdd feed 2u
Vin feed in 0

* hold OUT at the input voltage through a meter
Ehold hold 0 in 0 1
Vout hold out 0
xdut in out 0 nfet_mirror4

.control
set num_threads=1

* Run op here rather than .op, which in batch mode also dumps every device and
* model parameter into the log.
op

* Both meters read the current into the cell, so an output that sources
* current instead of sinking it shows as about -200 %.
let error_pct = (i(vout) / (4 * i(vin)) - 1) * 100
print error_pct
.endc

.end
