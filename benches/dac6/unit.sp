dac6 unit source bench

* feed the bias slice, whose IREF and ICAS pins are the VBN and VCAS lines
Vdd vdd 0 {vdd}
Iref vdd iref 16u
Icas vdd icas 4u
xbias iref icas 0 dac6_bias

* hold the unit drain
Vd d 0 1.2
xunit d iref icas 0 dac6_unit

.dc Vd 0.6 1.6 0.01

.control
set num_threads=1
run

* take the unit current into D in uA
let iunit = -i(vd) * 1e6

* Pick sweep points by drain voltage, not by index. If the sweep no longer
* lands on a point, the divisor is zero, so ngspice reports an error and the
* figure is not printed.
let at_nominal = abs(v(d) - 1.2) lt 1m
let at_low = abs(v(d) - 0.6) lt 1m

* work out and print the figures
let unit_current_ua = mean(iunit * at_nominal) / mean(at_nominal)
let unit_compliance_na = (vecmax(iunit) - vecmin(iunit)) * 1e3
let unit_mid_v = mean(v(xunit.mid) * at_low) / mean(at_low)
print unit_current_ua
print unit_compliance_na
print unit_mid_v
.endc

.end
