kiepair user guide
==================

kiepair is a Python library on klayout.db that draws SKY130 nfet_01v8 devices
from the kit's layer rules, together with p+ tap strips and substrate rings,
and the cells of dac6, a 6-bit current-steering DAC built from them. Every
layout is drawn in code. Every schematic is written by its own script from the
circuit (devices, sizes and nets), never from the placed layout, so LVS
compares two views that were made apart.

Building and sign-off
---------------------

Install the Python packages from requirements.txt, then run every step from
the root of the checkout. The Makefile points PYTHONPATH at the checkout, so
kiepair is always imported from your sources and not from an installed copy.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Command
     - Action
     - Output
   * - ``make``
     - draws every layout and writes every schematic
     - build/gds/CELL.gds, build/cells/CELL.spice
   * - ``make test``
     - runs the tests
     - pytest report
   * - ``make signoff``
     - runs ``signoff run signoff/dac6.toml``
     - build/signoff/dac6/report.json

The committed schematics in cells/ must equal the ones that ``make`` writes
into build/cells, which sign-off checks. After you change a generator, run
``make update-cells`` and commit cells/ together with the generator.

Only a sign-off run whose last line is ``SIGNOFF PASS`` is signed off. A last
line of ``SIGNOFF OPEN`` means that every failure is listed in
signoff/pending, which holds the open items a row each.

dac6 cells
----------

Two cells of dac6 exist today. The unit cell is one current source, a source
device M_S with a cascode M_C stacked on it. The bias slice places a dummy, the
four reference units, the capacitor cell, M_B and a second dummy in one row
73 um long. In every dummy each terminal and the shared diffusion are tied to
VSS, so sign-off drops its devices as shorted devices and the schematic leaves
them out.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Port
     - Function
   * - dac6_unit
     - D
     - cascode drain, sinks the unit current
   * -
     - VBN
     - gate of M_S
   * -
     - VCAS
     - gate of M_C
   * -
     - VSS
     - ground, source of M_S and the tap strip
   * - dac6_bias
     - IREF
     - reference current input, which is the VBN line
   * -
     - ICAS
     - cascode bias current input, which is the VCAS line
   * -
     - VSS
     - ground

IREF is the VBN line because the reference units use the low-voltage cascode
connection, with the source gates tied to the cascode drains. ICAS is the VCAS
line, set by the diode-connected M_B.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Device
     - W (um)
     - L (um)
     - Use
   * - M_S
     - 2
     - 8
     - unit and reference source
   * - M_C
     - 2.4
     - 0.5
     - unit and reference cascode
   * - M_B
     - 0.42
     - 1.75
     - diode that sets VCAS
   * - MOS capacitor on VBN
     - 2
     - 8
     - filters VBN to VSS
   * - MOS capacitor on VCAS
     - 2.4
     - 0.5
     - filters VCAS to VSS

The unit cell frame is 10 um wide and 4 um high. The tap strip and the VSS
met1 strap run along the bottom, the VBN met1 line lies at y = 0.62 to
0.85 um and the VCAS met1 line at y = 3.57 to 3.80 um. Every line reaches both
edges of the frame, so cells abut in a row and their lines join.

Library calls
-------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Call
     - Result
   * - ``kiepair.devices.nfet(w, l, fingers, gate, dummies, kit)``
     - an nfet_01v8 cell with shared source and drain diffusion between
       fingers, gate contacts at the top, bottom or both ends, and optional
       poly dummies at both ends of the row
   * - ``kiepair.rings.tap_strip``
     - a horizontal p+ tap with licon1, li1, mcon and a met1 strap over it
   * - ``kiepair.rings.substrate_ring``
     - a closed p+ tap ring with li1 and a met1 strap around a box
   * - ``kiepair.rings.ring_closure``
     - the faults of a ring, empty when its merged tap is one polygon with
       one hole that contains every guarded box
   * - ``kiepair.rings.ring_closure_gds``
     - the same for a cell read from a GDS file, guarding every diffusion in
       it, failing on a missing or unreadable file
   * - ``kiepair.verify.supply``
     - the metal-only supply check

Sizes are given in um. A width below 0.42 um, a length below 0.15 um, a size
off the 5 nm grid, zero fingers, or an unknown device or kit name raises
ValueError with the rule that it breaks.

The supply check traces licon1, li1, mcon, met1, via, met2, via2 and met3,
never the substrate. It reports every metal island that contacts a p-tap
without reaching the ground label or an n-tap without reaching its supply
label, a supply name split over several islands, and two supplies on one
island. Run it on a built layout as follows::

   python3 -m kiepair.verify.supply FILE.gds CELL [--ground VSS] [--supply VDD | --no-supply]

It prints each finding and ends with ``supply check PASS`` (exit 0),
``supply check FAIL`` (exit 1) or ``supply check ERROR`` (exit 2). The
n-taps are held against VDD unless you name another supply, and
``--no-supply`` states that the cell has no supply net at all.

Unit bench
----------

benches/dac6/unit.sp feeds 4 uA into both IREF and ICAS of the extracted bias
slice and holds the D pin of one extracted unit, swept from 0.6 to 1.6 V. The
stretch row unit_mid has no limit and gives the source drain voltage of the
unit (node MID) at D = 0.6 V, as a measure of the headroom of M_S and M_C.
The results below were measured by ``signoff run signoff/dac6.toml`` on the
extracted netlists at the corners tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Row
     - Figure
     - Limit
     - Result
   * - unit_current
     - unit current at D = 1.2 V
     - 0.97 to 1.03 uA
     - 1.0004 to 1.0008 uA
   * - unit_compliance
     - largest minus smallest unit current over the sweep
     - at most 7.9 nA
     - 0.42 to 1.14 nA
   * - unit_mid
     - source drain voltage at D = 0.6 V
     - stretch
     - 0.214 V (ff) to 0.376 V (ss), 0.280 V at tt

The length of M_B was chosen from ``signoff sim signoff/dac6.toml unit
--schematic`` runs at L = 1.5, 1.75, 1.8, 2.0, 2.5 and 3.0 um. A length of
1.75 um puts MID at 0.279 V at tt, against a target of about 0.28 V.
