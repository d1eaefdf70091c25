5 x 5 common-centroid array bench

* Hold every group drain at 1.2 V, each through its own meter, so that the
* total flows through Vhold.
Vhold hold 0 1.2
Vd0 hold d0 0
Vd1 hold d1 0
Vd2 hold d2 0
Vd3 hold d3 0
Vd4 hold d4 0

* Servo the common gate until the 25 units sink 25 uA in all. Fsum draws
* the total drain current out of the gate node, so the gate settles where
* it equals Iref, as a diode-connected unit would.
Vdd vdd 0 {vdd}
Iref vdd g 25u
Fsum g 0 Vhold -1
xdut d0 d1 d2 d3 d4 g 0 nfet_array5

.control
set num_threads=1
op

* share of one unit of the total, and each group's current per unit against it
let unit = (i(vd0) + i(vd1) + i(vd2) + i(vd3) + i(vd4)) / 25
let e0 = abs(i(vd0) / (1 * unit) - 1)
let e1 = abs(i(vd1) / (2 * unit) - 1)
let e2 = abs(i(vd2) / (4 * unit) - 1)
let e3 = abs(i(vd3) / (8 * unit) - 1)
let e4 = abs(i(vd4) / (10 * unit) - 1)

* max(a, b) = (a + b + |a - b|) / 2, taken four times
let m01 = (e0 + e1 + abs(e0 - e1)) / 2
let m012 = (m01 + e2 + abs(m01 - e2)) / 2
let m0123 = (m012 + e3 + abs(m012 - e3)) / 2
let worst = (m0123 + e4 + abs(m0123 - e4)) / 2
let worst_error_pct = worst * 100
print worst_error_pct
.endc

.end
