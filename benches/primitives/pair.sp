nfet matched pair bench

* sink the 10 uA tail from S
Itail s 0 10u

* hold both drains at 1.2 V through meters
Vdrain drain 0 1.2
Vda drain da 0
Vdb drain db 0

* split the gate difference about a mid-supply common mode
Vcm cm 0 {vdd/2}
Vdiff diff 0 0
Ega ga cm diff 0 0.5
Egb gb cm diff 0 -0.5
xdut da db ga gb s 0 nfet_pair

.dc Vdiff -20m 20m 10u

.control
set num_threads=1
run

* take the drain current difference, A minus B
let idiff = i(vda) - i(vdb)

* meas interpolates linearly between the two points about the crossing. With
* no crossing in the window the measure fails and offset_uv is never set, so
* ngspice reports an error instead of printing a zero.
meas dc crossing_v when idiff=0
let offset_uv = crossing_v * 1e6
print offset_uv
.endc

.end
