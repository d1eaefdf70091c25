dac6 array bit current bench

* Feed the bias slice inside the array, whose IREF and ICAS pins are the VBN
* and VCAS lines. IREF is 1 uA for each reference unit of the block
* (REFERENCE_UNITS in kiepair/blocks/dac6.py).
Vdd vdd 0 {vdd}
Iref vdd iref 16u
Icas vdd icas 4u

* hold every bit drain through its own source
V0 n0 0 1.2
V1 n1 0 1.2
V2 n2 0 1.2
V3 n3 0 1.2
V4 n4 0 1.2
V5 n5 0 1.2
xarray n0 n1 n2 n3 n4 n5 iref icas 0 dac6_array

* Sweep N5 over the cascode drain range in 43 mV steps. Under signoff's
* rshunt every point of a sweep over the extracted array takes its own gmin
* stepping at tt, so the sweep is kept to eleven points. The bit currents
* come from an operating point at the hold voltage afterwards.
.dc V5 0.57 1.0 0.043

.control
set num_threads=1
run

* Pick sweep points by the voltage on N5, not by index. If the sweep no
* longer lands on both ends, a divisor is zero, so ngspice reports an error
* and the figure is not printed.
let i5 = -i(v5) * 1e6
let at_low = abs(v(n5) - 0.57) lt 1m
let at_high = abs(v(n5) - 1.0) lt 1m
let ends = mean(at_low) * mean(at_high)
let bit_compliance_na = (vecmax(i5) - vecmin(i5)) * 1e3 * ends / ends
print bit_compliance_na

* take each bit's current into its drain in uA, every drain at 1.2 V
op
let i0 = -i(v0) * 1e6
let i1 = -i(v1) * 1e6
let i2 = -i(v2) * 1e6
let i3 = -i(v3) * 1e6
let i4 = -i(v4) * 1e6
let i5 = -i(v5) * 1e6
let held = abs(v(n5) - 1.2) lt 1m

* divide each bit's current by 2^k uA
let bit0_ratio = i0 / held / 1
let bit1_ratio = i1 / held / 2
let bit2_ratio = i2 / held / 4
let bit3_ratio = i3 / held / 8
let bit4_ratio = i4 / held / 16
let bit5_ratio = i5 / held / 32

* take the largest error, as max(a, b) = (a + b + |a - b|) / 2 five times
let e0 = abs(bit0_ratio - 1)
let e1 = abs(bit1_ratio - 1)
let e2 = abs(bit2_ratio - 1)
let e3 = abs(bit3_ratio - 1)
let e4 = abs(bit4_ratio - 1)
let e5 = abs(bit5_ratio - 1)
let m01 = (e0 + e1 + abs(e0 - e1)) / 2
let m012 = (m01 + e2 + abs(m01 - e2)) / 2
let m0123 = (m012 + e3 + abs(m012 - e3)) / 2
let m01234 = (m0123 + e4 + abs(m0123 - e4)) / 2
let worst = (m01234 + e5 + abs(m01234 - e5)) / 2
let bit_error_pct = worst * 100

* print the figures
print bit0_ratio
print bit1_ratio
print bit2_ratio
print bit3_ratio
print bit4_ratio
print bit5_ratio
print bit_error_pct
.endc

.end
