cascoded nfet mirror bench

* feed 5 uA into IN through a meter
Vdd vdd 0 {vdd}
Iin vdd feed 5u
Vin feed in 0

* bias the cascode gates
Vcas vcas 0 1.0

* sweep OUT through a meter
Vout drive 0 1.2
Vmeter drive out 0
xdut in out vcas 0 nfet_cascode

.dc Vout 1.0 1.4 0.01

.control
set num_threads=1
run

* read both currents into the cell
let iin = i(vin)
let iout = i(vmeter)

* Pick sweep points by output voltage, not by index. If the sweep no longer
* lands on a point, the divisor is zero, so ngspice reports an error and no
* figure is printed.
let at_nominal = abs(v(out) - 1.2) lt 1m
let at_low = abs(v(out) - 1.15) lt 1m
let at_high = abs(v(out) - 1.25) lt 1m
let vout_low = mean(v(out) * at_low) / mean(at_low)
let vout_high = mean(v(out) * at_high) / mean(at_high)
let iout_low = mean(iout * at_low) / mean(at_low)
let iout_high = mean(iout * at_high) / mean(at_high)
let iout_nominal = mean(iout * at_nominal) / mean(at_nominal)
let iin_nominal = mean(iin * at_nominal) / mean(at_nominal)

* The output resistance is the secant between 1.15 and 1.25 V, two points
* 50 mV either side of 1.2 V. A current that falls with OUT gives a negative
* resistance.
let rout_mohm = (vout_high - vout_low) / (iout_high - iout_low) / 1e6
let error_pct = (iout_nominal / iin_nominal - 1) * 100
print rout_mohm
print error_pct
.endc

.end
