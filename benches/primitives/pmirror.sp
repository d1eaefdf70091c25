1:4 pfet mirror bench

* draw 2 uA out of IN through a meter
Vdd vdd 0 {vdd}
Vin in feed 0
Iin feed 0 2u

* hold OUT at the input voltage through a meter
Ehold hold 0 in 0 1
Vout out hold 0
xdut in out vdd pfet_mirror4

.control
set num_threads=1

* Run op here rather than .op, which in batch mode also dumps every device and
* model parameter into the log.
op

* Both meters read the current out of the cell, so an output that sinks
* current instead of sourcing it shows as about -200 %.
let error_pct = (i(vout) / (4 * i(vin)) - 1) * 100
print error_pct
.endc

.end
