kiepair user guide
==================

kiepair is a Python library on klayout.db that draws SKY130 nfet_01v8 and
pfet_01v8 devices from the kit's layer rules, together with p+ tap strips,
substrate rings and n-well rings, the matched structures made of them
(matched pairs, 1:N mirrors, cascoded mirrors and common-centroid unit arrays
with dummy rows and columns), a grid router on li1 and metal 1 to 3 that
wires them, and the cells of dac6, a 6-bit current-steering DAC. A device can be drawn as a whole cell, its fingers
strapped in met1, its terminals labelled and its ring around it, ready for DRC
and LVS on its own, and every structure is drawn in its own ring in the same
way. Every layout is drawn in code. Every schematic is written by its own script from the
circuit (devices, sizes and nets), never from the placed layout, so LVS
compares two views that were made apart.

Set-up
------

You need Python 3.11 with pip, the machine's EDA tools on PATH (KLayout,
Magic, Netgen, ngspice), the sky130A PDK under ``$PDK_ROOT`` and the sign-off
command ``signoff``. The Python packages are pinned in requirements.txt
(klayout 0.30.12 and pytest 9.2.0), and ``make`` installs them with pip when
one is missing or at another version. A virtual environment keeps them apart
from the rest of your machine::

   git clone REPOSITORY kiepair
   cd kiepair
   python3 -m venv .venv
   . .venv/bin/activate
   make
   make test

To import kiepair from your own scripts, install the checkout in editable
mode. It then follows your edits without a new install::

   pip install -e .

The Makefile always points PYTHONPATH at the checkout, so ``make`` builds from
your sources even where another copy of kiepair is installed.

The commands above were run once on a fresh clone at commit 1d3de4e, in a new
virtual environment that held only pip and setuptools, with HOME set to an
empty folder. ``make`` and ``make test`` ran under ``taskset -c 4,5`` while
the CI runs of the CI run time page took two other pairs of cores.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Wall time and result
   * - ``make``
     - 12.5 s, including the download and install of klayout, matplotlib,
       numpy, pytest and their own dependencies
   * - ``make test``
     - 27.5 s, every library cell ring closed, nfet_array5 centred, the
       short ACM study passed and 841 tests passed
   * - ``pip install -e .`` (another new environment)
     - 14.8 s, after which ``import kiepair`` works from any folder
   * - ``bash .ci/run`` (a third new environment, under ``taskset -c 2,3``)
     - 65.4 s, ending in ``SIGNOFF OPEN`` for dac6 and ``SIGNOFF PASS`` for
       the library cells

Building and sign-off
---------------------

Run every step from the root of the checkout.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Command
     - Action
     - Output
   * - ``make``
     - installs missing Python packages, draws every layout, writes every
       schematic and makes the netlist that dac6 is simulated on
     - build/gds/CELL.gds, build/cells/CELL.spice, build/own/dac6.spice
   * - ``make cells-dac6``, ``make cells-primitives``
     - the same for the cells of one configuration
     - the same files, and build/dac6.stamp or build/primitives.stamp
   * - ``make extract-dac6``
     - extracts dac6 with ``signoff extract`` and joins the pieces of VSS
       (see Extraction that sign-off simulates)
     - build/own/dac6.spice
   * - ``make test``
     - runs the linter, the ring, centroid and gate metal checks of the
       library cells and of dac6, the supply check of dac6, the short ACM
       study and the tests on the cells that ``make`` drew
     - pytest report
   * - ``make lint``
     - runs pyflakes, pinned in requirements.txt, over kiepair and tests
     - every unused name, undefined name or shadowed import
   * - ``make check-rings``
     - checks the ring of every library cell
     - ring closure report
   * - ``make check-rings-dac6``
     - checks the three substrate rings and the n-well ring of dac6
     - ring closure report
   * - ``make check-centroid``
     - checks that every group of nfet_array5 holds its weight in units and
       is centred on its dummy ring
     - centroid report
   * - ``make check-centroid-dac6``
     - the same for every bit of dac6
     - centroid report
   * - ``make check-gate-metal``
     - checks that every active unit of nfet_array5 has the same share of
       its gate area under met1, met2 and met3
     - gate metal report
   * - ``make check-gate-metal-dac6``
     - the same for the 63 units of dac6
     - gate metal report
   * - ``make check-supply-dac6``
     - checks that every tap and ring of dac6 reaches its supply pin in metal
     - supply check report
   * - ``make study-steering``
     - sizes the dac6 switch pairs and chooses the latch driver from
       schematic runs at tt, ss and ff
     - doc/steering_study.rst
   * - ``make study-array``
     - simulates nfet_array5 and dac6_array under threshold gradients
     - doc/array_study.rst
   * - ``make study``
     - sizes the dac6 unit, weighs the dac6 noise, sets the mirrors'
       predicted mismatch beside 100-sample sign-off runs, fits the ACM model
       to nfet_01v8 and pfet_01v8 and compares it with ngspice runs of the
       mirror
     - doc/acm_study.rst, doc/figures/acm_*.png
   * - ``make check-acm``
     - runs the short form of the ACM study (``make test`` runs it)
     - pass or fail, with every figure printed
   * - ``make signoff``
     - runs ``signoff run`` on signoff/dac6.toml and on
       signoff/primitives.toml
     - build/signoff/dac6/report.json,
       build/signoff/primitives/report.json

Layouts are written without GDS time stamps, so two builds of the same
sources give byte-identical files. Each configuration's cells are drawn again
only when a file of kiepair is newer than its stamp, so ``make test`` and the
checks reuse what ``make`` drew. The tests read that build through the
KIEPAIR_BUILD variable that ``make test`` sets. Without it, pytest draws one
build of its own for the whole session.

The committed schematics in cells/ must equal the ones that ``make`` writes
into build/cells, which sign-off checks. After you change a generator, run
``make update-cells`` and commit cells/ together with the generator.

There are two sign-off configurations. signoff/dac6.toml holds the cells of
dac6 and their benches. signoff/primitives.toml holds the library's own device
and structure cells and their benches, against the specification of the
library cells. Only a sign-off run whose last line is
``SIGNOFF PASS`` is signed off. A last
line of ``SIGNOFF OPEN`` means that every failure is listed in
signoff/pending, which holds the open items a row each.

dac6 cells
----------

Six cells of dac6 are signed off, each with its own layout and schematic. The unit cell is one current source, a source
device M_S with a cascode M_C stacked on it on one diffusion. The bias slice
places a dummy, the 16 reference units, the capacitor cell, M_B and a second
dummy in one row 174 um long. The array places the 63 units of the six bits
with their dummies and the same bias devices inside one substrate ring. The
switch row and the driver row steer each bit's current, and the top level
(see The dac6 top level) places the array and both rows. In
every dummy each terminal and the shared diffusion are tied to VSS, so
sign-off drops its devices as shorted devices and the schematics leave them
out.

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
   * - dac6_array
     - N0 to N5
     - cascode drains of bit k's 2^k units, each a met3 bus
   * -
     - IREF
     - reference current input, the VBN spine (met2)
   * -
     - ICAS
     - cascode bias current input, the VCAS spine (met2)
   * -
     - VSS
     - ground, the substrate ring

IREF is the VBN line because the reference units use the low-voltage cascode
connection, with the source gates tied to the cascode drains. IREF must be
1 uA for each reference unit, 16 uA in all, so that each unit carries 1 uA.
ICAS is the VCAS line, set by the diode-connected M_B from 4 uA.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Device
     - W (um)
     - L (um)
     - Use
   * - M_S
     - 2.4
     - 7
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
     - 2.4
     - 7
     - filters VBN to VSS
   * - MOS capacitor on VCAS
     - 2.4
     - 0.5
     - filters VCAS to VSS

The sizes of M_S and M_C come from ``size_unit``, whose table of candidates
and choice are in the ACM study of the current mirror, section Sizing of the
dac6 unit. The first sign-off used M_S of 2/8 um in a 10 um frame. The 16
reference units come from the noise budget in the same study, section Noise
budget of dac6.

The unit cell frame is 9 um wide and 4.05 um high, both read from the drawn
row by ``kiepair.blocks.dac6.unit_frame``. The tap strip and the VSS met1
strap run along the bottom, the VBN met1 line lies at y = 0.62 to 0.85 um and
the VCAS met1 line at y = 3.57 to 3.80 um. Every line reaches both edges of
the frame, so cells abut in a row and their lines join. The strip's psdm
reaches psd.5a (0.125 um) past the tap at both ends and below, out of the
frame, so a cell checked alone meets psd.5a and neighbouring cells overlap
in psdm. The height keeps the cascode's gate contacts 0.235 um (licon.9 +
psdm.5a) from the tap strip of the row above.

The dac6 array
~~~~~~~~~~~~~~

dac6_array assigns the 63 units to a 9 x 7 grid with ``common_centroid`` at
the unit pitch of 9 um by 4.05 um, bit 0 at the centre and every other bit
made of point-symmetric pairs. One dummy row and column stand on every side,
so 11 x 9 cells are drawn. The bias slice lies below the bottom dummy row in
two rows of 11 cells: the upper row holds nine reference units between two
dummies, next to the array, and the lower row the other seven with the two
capacitors and M_B, filled out with dummies. The substrate ring closes around
both.

Every active unit carries a met1 bar from its drain pad to the left under six
met2 tracks, one a bit, which run up every column over the whole array. A via
joins the bar to its own bit's track only, and each track has a via2 on its
own bit's met3 bus over the bottom dummy row. Every unit therefore sees the
same bar and the same six tracks over its gates, whatever its bit, and the
bits differ in no metal over their gates. These risers are drawn, not routed,
because routed risers covered the bits' gates unequally in a 9 x 7 probe
array (met2 over 17 percent of the D0 gates and 2.4 percent of D5's, design
review R26), so the router does not run on dac6_array. VBN and VCAS of every row, bias rows
included, run out to the left on met1 to two met2 spines. Every tap strip's
met1 strap reaches the ring on both sides, and a met2 line on every column
edge joins all the straps, so VSS is a grid of met1 rows and met2 columns.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - unit cell
     - 9 x 4.05 um, 36.45 um2
   * - array with bias slice and ring
     - 4,772.7 um2 (signoff figure dac6_array.area_um2 of ``signoff run
       signoff/dac6.toml`` at commit cd8350d)
   * - drawing of the cell
     - 81 ms on one core, least of five ``array_cell`` calls

The checks of the array run on the whole block (see The dac6 top level).
``make check-centroid-dac6`` traces every unit of build/gds/dac6.gds to its
bit bus and checks that each bit holds its weight in units and that its
centroid lies within 5 nm of the centre of the dummy ring. The dummies of the
bias slice stand two pitches or more from the nearest bit unit, so they stay
out of the ring and the centre (design review, R18). The switch pairs also
sit on the bit nets, so the check counts only islands whose every gate
reaches IREF or ICAS (``--gates IREF ICAS``). Without that option the bit 0
pair is counted as a second N0 unit and the check fails, which
tests/test_centroid.py holds. tests/test_dac6_cells.py runs the metal-only
supply check on the array alone and checks that every unit's bar meets its
own bit's track as the assignment gives. Both layout faults of
signoff/dac6.toml plant a bug in a copy of kiepair/blocks/dac6.py:
dac6_dummy_row leaves out the top dummy row, which the centroid check must
report, and dac6_ring_segment leaves out the left segment of the array's ring
tap, which the ring check must report.

The dac6 top level
------------------

dac6 is drawn by ``kiepair.blocks.current_dac.draw`` from a ``CurrentDac``,
which names the number of bits, the unit, the number of reference units, the
switch size and the driver size. ``DAC6`` is its first call. The 8-bit
segmented version and the PMOS-source variant of phase 2 will be new calls,
so the class already takes ``segments`` (unary bits) and ``source`` (the
device of the unit sources). Today it refuses anything but binary weighting
with nfet_01v8 sources and the dac6 array, because only that array
generator exists.

The array sits at the top. The switch row is placed centred below it, and the
driver row centred below the switch row. Each bit's N_k drops on met2 from
its bus, at a free place in an array column between the VSS grid and the bit
tracks, to a met3 track of its own in the channel under the array and on to
the pair's N_k stub. The twelve switch gates reach the driver row the same
way through a second channel. IOUTP and IOUTN run out of the switch row on
met3 and down the right side to the bottom edge. A met3 VSS strap lies over
the array's top ring side, and a met3 spine on the left joins it to via
stacks on the array ring and on the substrate rings of both rows. A met3 VDD
strap runs along the bottom edge and up the right of the driver row to its
n-well ring.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - Pin
     - Layer
     - Edge
     - Function
   * - D0 to D5
     - met2
     - bottom
     - code input, CMOS levels between VSS and VDD, D5 the MSB
   * - IOUTP
     - met3
     - bottom
     - sinks code x 1 uA
   * - IOUTN
     - met3
     - bottom
     - sinks (63 - code) x 1 uA
   * - IREF
     - met2
     - left
     - reference current, 1 uA for each of the 16 reference units
   * - ICAS
     - met2
     - left
     - cascode bias current, 4 uA
   * - VDD
     - met3
     - bottom strap
     - 1.8 V supply of the drivers and their n-well ring
   * - VSS
     - met3
     - top strap and left spine
     - ground of the sources, the substrate rings and the drivers

The port order of cells/dac6.spice and the layout is D0 D1 D2 D3 D4 D5 IOUTP
IOUTN IREF ICAS VDD VSS. cells/dac6.spice instantiates the array, the switch
row and the driver row, each from its own schematic file, and is written from
the circuit like every other schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - dac6
     - 107.87 x 83.885 um, 9,048.7 um2 (signoff figure dac6.area_um2 of
       ``signoff run signoff/dac6.toml`` at commit cd8350d, against 15,000 um2)
   * - dac6_switch
     - 68.41 x 5.17 um, 353.7 um2
   * - dac6_driver
     - 61.14 x 8.53 um, 521.5 um2

The outlines were read with klayout.db from the build of the same commit.

Switch row
~~~~~~~~~~

dac6_switch (``kiepair.blocks.switch_row``) holds one differential pair of
nfet_01v8 a bit, left to right in bit order, inside one substrate ring. Bit
k's pair has 2^k fingers a side of 0.42 x 0.15 um on one diffusion. The
fingers run P N N P and so on, so every source region is N_k and both ends of
every diffusion are sources, and poly dummies stand at both ends. The P
drains rise in li1 to the IOUTP bus above the row and the N drains fall to
the IOUTN bus below, through stacked vias, so both outputs see the same
drain area (3.90 um2 a side) and the same wiring (18.3 fF each in a
throw-away ``signoff run --only drc,lvs,pex`` of the cell alone). Each bit's sources join on a met1 line along the middle of the
pair and reach the N_k stub on met2.

The switch size comes from the switch and driver study of dac6, section
Switch pairs. At ss with code 111111 and IOUTP held at 0.6 V, the
on switch of 0.42 x 0.15 um fingers drops 16.5 mV, which leaves bit 5's
cascode 128 mV and its source 181 mV above their saturation voltages. Fingers
of 0.84 um gain 11 mV of cascode margin and nearly double the capacitance of
the off side (19.6 fF against 9.8 fF at IOUTP), and with them the N5 dip at
ff grew to 55 mV.

Driver row
~~~~~~~~~~

dac6_driver (``kiepair.blocks.driver_row``) holds one latch driver a bit: two
inverters make DN and DD from D, and two cross-coupled NAND gates make
GP = NAND(DN, GN) and GN = NAND(DD, GP). The rising output always leads, so
the two gates cross high and both switches conduct for a moment on every
edge. The nfets stand in a substrate ring and the pfets above them in an
n-well ring to VDD, both rings drawn by the row, and six copies of one driver
cell sit side by side. The row uses li1, met1 and met2 only, so the outputs
can pass over it in met3.

A make-before-break driver in the strict sense can't be built here, because
N_5 plus the switch's threshold lies above VDD at every corner (design review,
R23). The driver is judged by the dip of N_5 instead, which must stay within
50 mV of its standing value on both edges at every corner. The study ran the
011111 to 100000 carry and its reverse on the whole schematic at tt, ss and
ff.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Driver
     - Crossing, rising edge (V)
     - Largest N5 dip (mV)
     - VCAS kick (mV)
   * - two inverters
     - 0.24 to 0.26
     - 245 (ss)
     - up to 19
   * - latch, every device 0.42 x 0.15 um
     - 1.31 to 1.47
     - 159 (tt)
     - up to 10
   * - latch, NAND nfets 0.42 x 0.5 um
     - 1.52 to 1.76
     - 63 (ff)
     - up to 13
   * - latch, NAND nfets 0.42 x 0.75 um
     - 1.56 to 1.83
     - 48 (ff)
     - up to 14
   * - latch, NAND nfets 0.42 x 1 um (chosen)
     - 1.58 to 1.87
     - 39 (ff), 26 (tt), 12 (ss)
     - up to 15

The chosen latch has inverters of 0.42 x 0.15 um (nfet) and 0.84 x 0.15 um
(pfet), NAND pfets of 0.84 x 0.15 um and NAND nfets of 0.42 x 1 um, 2.56 um2
of gate a bit. It is the smallest latch of the study whose worst dip stays
within 40 mV, which leaves 10 mV of the limit for wiring and extraction. The
figures are those of the switch and driver study of dac6, made by ``make
study-steering`` at commit 4e035fd in a clean clone, and the settle bench that measures the
dip after extraction is not built yet (see signoff/pending). The first driver
of the block, a latch with every NAND device at 0.84 x 0.15 um, dipped N5 by
92 to 113 mV in a run of the same study on the tree before that commit, which
is about three times the 30 to 40 mV that the design review reported for a
NAND latch (R23). In the study's saved waveforms the dip follows the
crossing, while the gate of the switch that turns off falls, and the long
NAND nfets slow that fall.

Checks of the whole block
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Check on build/gds/dac6.gds
   * - ``make check-rings-dac6``
     - exactly three closed substrate rings (array, switch row, driver row)
       and one closed n-well ring, each strapped in li1 and met1, with every
       device of its region inside one of them
   * - ``make check-centroid-dac6``
     - each bit holds 1, 2, 4, 8, 16 and 32 units, all centred on the dummy
       ring (0.00 nm offsets)
   * - ``make check-gate-metal-dac6``
     - the 63 units have 4.70, 22.27 and 0 percent of their gate area under
       met1, met2 and met3, each within 0.00 points of the mean
   * - ``make check-supply-dac6``
     - every tap and ring reaches its VSS or VDD pin in metal alone (5,178
       tap contacts on 2 islands)

The figures are those that ``make test`` printed in the CI run at commit
3ba10da. The ring check takes ``--rings N``: the cell must then hold exactly N closed
rings of the layer and implant, and every device of the region must lie
inside one of them. A cut in any ring leaves one ring fewer and fails.

Extraction that sign-off simulates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's extraction of the whole block holds about 83,000 resistors. Its own
reduction of Magic's network leaves about 79,500 of them between pieces of
VSS, in dense meshes of some 300 nodes, and one 64-code dc sweep on that
netlist took 736 s at tt on one core. ``make extract-dac6`` therefore runs
``signoff extract`` on dac6 and joins every piece of VSS into the VSS port
with ``python3 -m kiepair.netlist.ground``. Every other resistor and every
capacitor stays as extracted (1,282 fF in all). signoff/dac6.toml names the
result, build/own/dac6.spice, as the netlist of dac6, and the same sweep on
it took 33 s. The two netlists gave the same dc figures at tt to within
1.1 nA of full scale (63.2129 against 63.2141 uA) and 0.0001 LSB of DNL
and INL, in one run each on one core. The figures of that comparison are in
tests/cases/extract, and tests/test_ground.py holds them. The VSS resistance
of the array is therefore not simulated, and signoff/pending keeps the tool
row kiepair:dac6:rc_netlist_size for it.

Library device cells
--------------------

signoff/primitives.toml signs off eight device cells, drawn by
kiepair/blocks/primitives.py. Each holds one device made with ``nfet`` or
``pfet`` and ringed with ``ring_device`` at the default clearance, an nfet in
a substrate ring and a pfet in an n-well ring. Every cell has the ports S, D,
G and B, labelled on met1. Its schematic gives one transistor per finger, each
with nf=1, between the same four nets.

.. list-table::
   :header-rows: 1
   :widths: 18 14 9 9 10 12 10 18

   * - Cell
     - Device
     - W (um)
     - L (um)
     - Fingers
     - Gate contacts
     - End dummies
     - Area (um2)
   * - nfet_min
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
     - top
     - no
     - 8.2942
   * - nfet_four
     - nfet_01v8
     - 2
     - 1
     - 4
     - top
     - yes
     - 42.178
   * - nfet_ends
     - nfet_01v8
     - 1
     - 0.5
     - 2
     - both
     - no
     - 14.378
   * - nfet_long
     - nfet_01v8
     - 2
     - 8
     - 1
     - bottom
     - no
     - 48.7
   * - pfet_min
     - pfet_01v8
     - 0.42
     - 0.15
     - 1
     - top
     - no
     - 9.2415
   * - pfet_four
     - pfet_01v8
     - 2
     - 1
     - 4
     - top
     - yes
     - 44.133
   * - pfet_ends
     - pfet_01v8
     - 1
     - 0.5
     - 2
     - both
     - no
     - 15.804
   * - pfet_long
     - pfet_01v8
     - 2
     - 8
     - 1
     - bottom
     - no
     - 51.136

The areas are the ``CELL.area_um2`` figures of ``signoff run
signoff/primitives.toml`` at commit cd8350d, in which every cell passed drc,
lvs and pex.

``make check-rings`` runs the ring check below on every device and structure
cell in build/gds and ends with ``ring closure PASS`` or ``ring closure
FAIL``. Each ring must be one tap polygon with one hole that holds every
device of its region, and its li1 and met1 straps must cover the whole ring.
The patch tests/faults/nwell_ring_segment.patch, a planted fault of the
configuration, leaves the left tap segment out of every n-well ring, and
``make check-rings`` must then report the open rings of the four pfet cells
and of pfet_mirror4 and fail. The patch tests/faults/array_ring_segment.patch
does the same to the substrate ring of every unit array, and the check must
then report nfet_array5.

Library structure cells
-----------------------

Five structure cells of signoff/primitives.toml carry the rows of the
library specification. They are drawn by kiepair/blocks/primitives.py with
the calls of kiepair.place described under Library calls, and their
schematics are written from the circuit by the same script. Dummies are tied
to the supply in every terminal, so sign-off drops them as shorted devices
and the schematics leave them out.

.. list-table::
   :header-rows: 1
   :widths: 16 38 26 20

   * - Cell
     - Structure
     - Ports
     - Area (um2)
   * - nfet_mirror4
     - 1:4 nfet_01v8 mirror of 2/2 units in a substrate ring, output
       drains joined by the router
     - IN, OUT, VSS
     - 92.783
   * - pfet_mirror4
     - 1:4 pfet_01v8 mirror of 2/2 units in an n-well ring, output
       drains joined by the router
     - IN, OUT, VDD
     - 96.644
   * - nfet_cascode
     - cascoded 1:1 nfet_01v8 mirror, 2/2 sources, 2/1 cascodes
     - IN, OUT, VCAS, VSS
     - 83.997
   * - nfet_pair
     - nfet_01v8 pair of two 2/1 fingers a side, ABBA, sources and A
       drains joined by the router
     - DA, DB, GA, GB, S, VSS
     - 54.281
   * - nfet_array5
     - 5 x 5 common-centroid array of 2/2 nfet_01v8 units in groups of 1,
       2, 4, 8 and 10 with a dummy ring of units, each group's drains
       joined on met2 riser tracks and a met3 bus
     - D0 to D4, G, VSS
     - 562.31

Each row below was measured by ``signoff run signoff/primitives.toml`` on the
extracted netlists (parasitics rc) at the corners tt, ss and ff, and the
results are given in that corner order. The rows hold the systematic error
of the layout, which matching sets far below the spread that device mismatch
gives each part. The last column is the standard deviation of the same
figure over 100 fixed-seed mismatch samples of the extracted cell at tt,
from ``signoff sim signoff/primitives.toml BENCH --samples 100``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 36 22 16

   * - Row
     - Limit
     - Bench
     - Result at tt, ss, ff
     - Mismatch sigma at tt
   * - mirror_error
     - within 0.5 %
     - benches/primitives/mirror.sp: 2 uA into IN, OUT held at V(IN) by a
       controlled source, Iout / (4 Iin) - 1
     - -0.0044, -0.0037, -0.0051 %
     - 3.02 %
   * - pmirror_error
     - within 0.5 %
     - benches/primitives/pmirror.sp: the same with 2 uA out of IN
     - -0.0020, -0.0017, -0.0023 %
     - 2.54 %
   * - cascode_rout
     - at least 10 MOhm
     - benches/primitives/cascode.sp: 5 uA into IN, VCAS at 1.0 V, OUT swept
       from 1.0 to 1.4 V, slope between 1.15 and 1.25 V
     - 74.0, 41.0, 112.9 MOhm
     - 6.74 MOhm (58.3 to 94.4 MOhm)
   * - cascode_error
     - within 1 %
     - the same sweep, Iout / Iin - 1 at OUT = 1.2 V
     - 0.147, 0.279, 0.095 %
     - 2.33 %
   * - pair_offset
     - within 100 uV
     - benches/primitives/pair.sp: 10 uA tail, drains held at 1.2 V, gates
       at a mid-supply common mode (VDD / 2), difference swept over plus and
       minus 20 mV in 10 uV steps, zero crossing of I(DA) - I(DB) by linear
       interpolation
     - 0.22, -0.23, 0.22 uV
     - 3.09 mV
   * - array_error
     - at most 0.2 %
     - benches/primitives/array.sp: every group drain held at 1.2 V through
       its own meter, the common gate servoed until the 25 units sink
       25 uA, largest magnitude of a group's current over its weight
       against the total over 25, minus one
     - 0.0068, 0.0055, 0.0080 %
     - 1.71 % (0.58 to 9.18 %)

The pair's sigma agrees with the kit's matching constant. Each 2/1 finger
draws a VT offset of 3.356 mV / sqrt(2) times the geometry factor of 1.18,
or 2.80 mV, and the difference of two sides of two fingers each has the same
sigma of 2.80 mV, 10 percent under the 3.09 mV of the run. The pair bench
swept only 1 mV either side of zero before, so 70 of 100 mismatch samples
found no crossing. Its sweep now spans 20 mV either side, about six sigma,
and every sample crossed, while the 10 uV step keeps the systematic figure
as it was.

The mirrors' sigmas are predicted through eq. 8 of the reference paper, gm/ID
of the ACM fit times the threshold sigma of the kit's matching constant and
geometry factor: 2.66 percent for nfet_mirror4, 2.46 percent for
pfet_mirror4 and 2.41 percent for nfet_cascode, 11.8 percent under, 3.3
percent under and 3.2 percent over the runs above. Each lies inside the
band of about 14 percent within which a sigma from 100 samples falls at 95
percent confidence. The ACM study of the current mirror, section Mismatch of
the library mirrors, gives the terms.

On the schematics (``signoff sim signoff/primitives.toml BENCH --schematic``
at each corner) both mirror errors stay below 0.00003 % and the pair offset
below 0.000001 uV, so the mirror and pair figures above are what the layout
adds. The cascode error is almost the same on the schematic (0.142, 0.274 and
0.089 %), because the input cascode runs at a lower drain voltage than the
output cascode. Its output resistance is lowest at ss and 125 C.

The configuration plants a second fault for the mirrors. The patch
tests/faults/mirror_output_open.patch leaves the OUT label off the first
output drain of every 1:N mirror and cascoded mirror with more than one
output, so the router leaves that drain off the OUT net, it floats, and
nfet_mirror4 carries three units of output current. spec:mirror_error must
then fail, and it gives -25.0 % at tt in ``signoff sim
signoff/primitives.toml mirror`` on the patched copy.

The array_error figure is the worst of five groups, so its spread under
mismatch is that of the worst group, and it is mostly set by the single unit
of D0. The array bench's servo is an ideal current-controlled source
(Fsum) that draws the total drain current out of the gate node against
25 uA, so the gate settles as it would on a diode-connected unit.
tests/test_primitive_benches.py checks the bench's arithmetic on stand-ins
whose group currents are known, once with D1 furthest from its share and D4
next, and once the other way round.

The configuration plants one more fault for the array. The patch
tests/faults/array_dummy_row.patch leaves the top dummy row out of every
unit array, and ``make check-centroid`` must then fail, because seven ring
positions hold no dummy.

Library calls
-------------

Every public call takes sizes and coordinates in um, on the 5 nm
manufacturing grid, and every shape that it returns is a ``klayout.db.DBox``
in um. The library works in database units of 1 nm inside. The functions
whose names begin with ``draw_`` (``draw_row``, ``draw_tap_strip``,
``draw_substrate_ring``) and the helpers in kiepair.draw and kiepair.wire are
the library's own, and take database units.

A bad argument raises ValueError that names the parameter, and the rule where
one applies. This holds for a size that is not a finite number (NaN,
infinity, a string, None or a bool), a size off the grid or beyond the
layout's 32-bit coordinate range, a size that breaks a kit rule, and an empty
region.

``kiepair.devices.nfet(w, l, fingers=1, gate="top", dummies=False, kit="sky130A", layout=None, name=None)``
draws an nfet_01v8 as a whole cell and returns a ``Device``.
``kiepair.devices.pfet`` takes the same arguments and draws a pfet_01v8 in its
own n-well.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Argument
     - Meaning
   * - ``w``, ``l``
     - finger width and gate length in um, at least 0.42 um (diff/tap.2) and
       0.15 um (poly.1a)
   * - ``fingers``
     - number of gate fingers, a whole number of at least 1, which share
       source and drain diffusion
   * - ``gate``
     - where the gate contact bars go: ``top``, ``bottom`` or ``both``
   * - ``dummies``
     - ``True`` adds a poly dummy of length ``l`` at both ends of the row
   * - ``kit``
     - the PDK, which must be sky130A
   * - ``layout``
     - a ``klayout.db.Layout`` with a 1 nm database unit to draw into, or a
       new one when not given
   * - ``name``
     - the cell name, letters, digits and underscores, which must be new in
       the layout. By default it is made from the arguments, for example
       ``nfet_01v8_w2000_l1000_f4_top_dummies``.

Sources and drains alternate from the left, starting with a source. Every
source and drain column carries a met1 pad over its li1. The sources are
joined by a met1 strap below the row and the drains by one above it, and the
gate bars are brought out in li1 to a met1 pad left of the first source. With
``gate="both"`` the two bars are joined by an li1 line on the left. The
labels S, D and G sit on these met1 shapes, so a device cell needs no wiring
of its own before DRC and LVS. Note that the drain strap runs over the top
gate bar, which adds a little gate-drain capacitance, and that the end
dummies are poly only and tied to nothing.

The n-well of a pfet reaches diff/tap.8 (0.18 um) beyond its diffusion and is
at least nwell.1 (0.84 um) high. The gate contacts of a pfet keep 0.235 um
from the diffusion instead of the 0.19 um of licon.14 in an nfet, because a
poly contact must keep licon.9 from the psdm, which reaches psdm.5a past the
diffusion.

The ``Device`` holds ``layout``, ``cell``, ``model`` (the kit's subcircuit
name), ``w``, ``l``, ``fingers`` and ``terminals``. The terminals map S, D and
G to lists of ``(layer, DBox)`` pairs in um. Each list holds the li1 shapes of
that terminal (the source or drain columns or the gate bars) and ends with its
met1 strap or pad. ``ring_device`` adds B.

``kiepair.place`` places matched structures of one device kind in a cell of
their own, each inside its ring, and returns a ``Structure`` that holds
``layout``, ``cell``, ``model`` and ``ports``. The ports map each port name
to a list of ``(layer, DBox)`` pairs in um, and each port is labelled on its
met1 shape. ``device`` is ``"nfet_01v8"`` or ``"pfet_01v8"``. An nfet
structure sits in a substrate ring labelled VSS, and a pfet structure sits
in an n-well ring labelled VDD, which is also the bulk. The ``kit``,
``layout`` and ``name`` arguments act as for ``nfet``, and the default name
holds the device, the count and the sizes.

Every unit of a structure has the same surroundings as its match. The units
of a mirror each have a diffusion of their own, all at one pitch (0.3 um
apart), and a dummy unit at each end of the row has its gate, source and
drain on the supply. The diffusions, gates, contacts and gate bars are the
same for every unit, and only the wiring above them differs.

``kiepair.place.mirror_1_to_n(device, w, l, outputs, kit="sky130A", layout=None, name=None)``
draws a 1:N mirror of units ``w`` by ``l`` um with ``outputs`` output units
(1 to 16) and the reference unit in the middle of one row. Gate contacts
are on top, and an li1 line joins every active gate bar, to which the
reference drain is tied. The sources drop in li1 into the ring. Each output
drain carries a met1 pad labelled OUT, and after the ring is drawn the router
joins the pads inside it, as described under Router.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Shape
   * - IN
     - met1 pad on the reference drain, which is also every gate
   * - OUT
     - met1 pad on every output drain, each labelled OUT, joined by the
       router
   * - VSS or VDD
     - met1 of the ring's lower side, joining every source

``kiepair.place.cascode_mirror(device, source_w, source_l, cascode_w, cascode_l, outputs=1, kit="sky130A", layout=None, name=None)``
draws a cascoded 1:N mirror in the same row order. Each unit is a source
device and a cascode device on one diffusion, whose middle node is
contacted in every unit. The source gates are contacted below the row and
joined in li1 to the reference cascode drain, which is the low-voltage
cascode connection, so the cascode gates take their own bias on VCAS. The
cascode gates are contacted above the row and joined in li1. Sources drop in
met1 into the ring, and the output cascode drains are labelled OUT and
joined by the router as in the 1:N mirror. The two widths may differ, in
which case the diffusion steps between the gates.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Shape
   * - IN
     - met1 pad on the reference cascode drain, which is also every source
       gate
   * - OUT
     - met1 pad on every output cascode drain, each labelled OUT, joined by
       the router
   * - VCAS
     - met1 pad on the cascode gate line, above the reference middle node
   * - VSS or VDD
     - met1 of the ring's lower side, joining every source

``kiepair.place.matched_pair(device, w, l, kit="sky130A", layout=None, name=None)``
draws two fingers ``w`` by ``l`` um a side on one diffusion in the order
A, B, B, A, so both sides share one centroid. The diffusion columns run DA,
S, DB, S, DA, and a poly dummy sits at each end. The inner columns are
widened to 0.37 um, so every gate sees poly at the same distance on both
sides, dummies included. The A gates are contacted below the row and the B
gates above it, each pair of bars joined in li1 and brought out to a met1
pad past its dummy. The B drain rises in met1 above the row. Both source
pads are labelled S and both A drain pads DA, and the router joins each
pair of pads, S first, before the ring is drawn around the row and the
routes.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Shape
   * - DA, DB
     - met1 pads on both A drain columns, each labelled DA and joined by
       the router (DA), met1 column above the row (DB)
   * - GA, GB
     - met1 pads at the right (GA) and left (GB) ends of the gate lines
   * - S
     - met1 pads on both source columns, each labelled S and joined by the
       router
   * - VSS or VDD
     - met1 of the ring's lower side, the bulk

Each call raises ValueError that names the parameter for an unknown device
(a kind such as ``"nfet"`` included), an output count outside 1 to 16 or
not a whole number, and a size that ``nfet`` would refuse. The structures
were tried beyond the cells of signoff/primitives.toml in one ``signoff run
--only drc,lvs`` of fourteen throw-away cells outside the project, in which
KLayout's deck, Magic's full rules and LVS found no fault: nfet mirrors of
one 0.42/0.15 output, three 1/0.5 outputs and sixteen 0.42/0.15 outputs,
pfet mirrors of two 1/0.5 outputs and one 0.42/0.15 output, cascoded mirrors
of 2/8 sources with 2.4/0.5 cascodes (two outputs), of 0.42/0.15 throughout,
of pfet 2/2 with 2/1, of 2/1 with 1/0.5 (three outputs) and of pfet 0.5/0.3
with 1/0.15 (two outputs), and pairs of nfet 0.42/0.15, pfet 2/1, nfet 5/0.5
and pfet 0.42/0.15. An earlier run of the same cells found that a row whose
first gate was wider than the second drew the step of its diffusion on the
wrong side, which ``draw_row`` no longer does, and
tests/test_devices.py::test_stepped_row_keeps_each_width holds it in both
orders. CI does not repeat the DRC and LVS runs.

``kiepair.place.common_centroid(rows, columns, weights, pitch=(1.0, 1.0))``
assigns groups of units to a grid and returns the table as a tuple of rows,
row 0 at the bottom, each holding the group index of every cell. Group 0
takes the centre cell, and every other unit comes in a pair placed
point-symmetric about the centre, so every group's centroid is the centre
and a linear gradient cancels in each group. The pairs are dealt out widest
first to the group furthest below its share of the whole array's sum of
squared distances from the centre, with ``pitch`` (x, y) in um, and pairs
are then swapped between groups while the worst group comes closer to its
share, which also reduces the error from a radial gradient. The same input
always gives the same table. ``rows`` and ``columns`` must be odd whole
numbers from 1 to 99, the weights whole numbers of at least 1 that add up
to the number of cells, and every weight but group 0's must be even.

For the 5 x 5 array of weights 1, 2, 4, 8 and 10 at a square pitch, each
group's mean squared distance from the centre lies within half a squared
pitch of the whole's 4 squared pitches (D0, the centre cell alone,
excepted). Half is the best the 5 x 5 grid allows, because D1 reaches 4 only
with the two cells two pitches above and below the centre, and then no two
pairs left for D2 average 4. nfet_array5 is assigned at its pitch of 2.9 by
3.3 um, where the whole averages 38.6 um2. D1 lies 4.96 um2 above it, and
no single pair comes closer, while D2, D3 and D4 lie 4.2, 1.2 and 0.2 um2
above it.
``kiepair.place.row_order(rows, columns, weights)`` fills the same groups in
row by row from the lower left, for comparison.

``kiepair.place.mos_unit(device, w, l, kit="sky130A", groups=1)`` describes a unit
cell of an array, an nfet_01v8 of ``w`` by ``l`` um on its own diffusion
with its gate contacted above it and a tap strip below it, and returns a
``Unit``. Its frame carries two row lines of met1, VSS (the strap of the tap
strip) and G over the gate contacts, drawn across the whole frame so that a
row of units makes one line. The frame of a 2/2 unit is 2.9 um wide and
3.3 um high. An active unit has its source on the strip, its gate contacted
to the G line and a met1 pad on its drain. A dummy has its gate, source and
drain on the strip. The tap strips are drawn with ``abut=True``, which keeps
every cut half its spacing from the strip's ends, so strips of neighbouring
frames keep licon.2 and ct.2 across the joint. Give ``groups`` the number of
groups of the array that will hold the unit. The frame is then widened until
that many riser tracks fit across it and heightened until half as many
buses, rounded up, fit over a dummy row. A 0.42/0.15 unit grows from 1.1 to
2.2 um for five groups, while a 2/2 unit keeps its frame up to six.

``kiepair.place.unit_array(unit, rows, columns, weights, nets=None, kit="sky130A", layout=None, name=None)``
draws a ``Unit`` at every position of a grid of ``rows`` + 2 by ``columns``
+ 2 frames, active units in the assignment of ``common_centroid`` and
dummies on the outer ring of positions, so one dummy row and column stand on
every side. Each row line but the supply is joined to a met2 spine of its
own right of the array and labelled there. The array is ringed, the supply
line of every row and its tap strip's implant run out to the ring. Group
k's pads are labelled ``nets[k]``, D0, D1 and so on by default. It returns
an ``Array``, a ``Structure`` that also holds ``table`` and the frame origin
of every position in ``origins``.

The drains are joined by fixed risers, not by the router. Every column
carries one met2 track a group, 0.3 um wide at a 0.44 um pitch and centred
on the frame, from the bottom dummy row to the top one. Every active unit
carries the same met1 bar, 0.32 um high, from its drain pad under all the
tracks, with one via to its own group's track. The tracks of a group join
on a met3 bus labelled with the group's net over the bottom dummy row, and
over the top dummy row for groups that no longer fit below (five buses fit
over a 3.3 um row). Every active unit therefore sees the same met1 and met2
over its gates, whatever its group. The router had covered the groups'
gates unequally (design review R26), and ``make check-gate-metal`` now
holds every unit's share of gate area under met1, met2 and met3 within 2
percentage points of the array's mean. ``unit_array`` raises ValueError
when the tracks of all groups don't fit across the unit or their buses
don't fit over the two dummy rows, and names the ``groups`` to draw the unit
with.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Shape
   * - D0 to Dn, or ``nets``
     - met1 pad on every drain of the group, each labelled, joined through
       the group's riser tracks to its labelled met3 bus
   * - G
     - met2 spine joining the G lines of every row
   * - VSS
     - met1 of the ring's lower side, joining every row's tap strip

``unit_array`` raises ValueError for anything ``common_centroid`` refuses,
a ``unit`` that is not a ``Unit``, a unit without a VSS line, and ``nets``
that are not one distinct name a group or that reuse a row line's name.
``mos_unit`` refuses a pfet, for which no n-well frame is drawn yet, and any
size that ``nfet`` refuses. Unit arrays with the fixed risers were tried
beyond nfet_array5 in one ``signoff run --only drc,lvs`` of 25 throw-away
arrays outside the project, of 3 x 3 and 5 x 3 grids in four groups, 7 x 7
and 7 x 9 grids in six and a 1 x 5 grid in three, with 2/2, 0.42/0.15,
1/0.5, 5/1 and 2/8 units, each drawn for its number of groups. KLayout's
deck and Magic's full rules found no fault, LVS matched every array and
``python3 -m kiepair.verify.gate_metal`` passed on all 25. The same grids
and units with routed drains had passed such a run before. The first such
run had found ct.2 faults between the tap strip cuts of neighbouring 1/0.5
frames, which ``abut`` now prevents, and
tests/test_rings.py::test_abutted_strips_keep_cut_spacing holds it. CI does
not repeat these runs.

``kiepair.rings.tap_strip(cell, left, right, bottom, implant_bottom=None, implant_top=None)``
draws a horizontal p+ tap strip into ``cell`` with licon1, li1, mcon and a
met1 strap over it. The strip runs from ``left`` to ``right`` and is 0.41 um
high from ``bottom``. It must be at least 0.41 um long, which holds one licon
with licon.7 of tap on both sides. The psdm implant encloses the strip by
psd.5a (0.125 um) on every side, unless ``implant_bottom`` and
``implant_top`` give its lower and upper edges, which must not lie inside
the tap. Strips drawn end to end therefore overlap in psdm, and a strip
ends inside its implant wherever it stops. It returns a ``Strap`` whose
``tap``, ``li`` and ``met1`` are DBox shapes in um.

``kiepair.rings.substrate_ring(cell, inner, width=0.41)`` draws a closed p+
tap ring around the box ``inner``, given as a DBox or as ``(left, bottom,
right, top)`` in um. The ring carries licon1, li1, mcon and a met1 strap over
its whole width, and its psdm grows psd.5a beyond the tap on both edges. It
returns the outer edge of the tap as a DBox in um.

``kiepair.rings.nwell_ring(cell, inner, width=0.41)`` draws a closed n+ tap
ring in the same way, with nsdm grown nsd.5a beyond the tap. Its n-well
covers the ring and everything inside it and reaches diff/tap.10 (0.18 um)
beyond the ring's outer edge. The met1 strap is the ring's supply connection,
normally VDD. It returns the outer edge of the tap as a DBox in um.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Limit
     - Value
     - Reason
   * - smallest ``width``
     - 0.23 um
     - an mcon of 0.17 um with 0.03 um of met1 on both sides (791_m1.4)
   * - smallest side of ``inner``
     - 0.63 um
     - the implant hole must keep 0.38 um of implant spacing (psdm.1 or
       nsdm.1) after psd.5a or nsd.5a on both sides

Both limits were tried with ``signoff run --only drc`` on throw-away cells
outside the project, which KLayout's deck and Magic's full rules checked. For
both ring kinds, rings of width 0.23 um around inner boxes of 0.63 um, of
5 um by 3 um and of twelve square sizes from 0.63 to 1.18 um had no
violation. A ring of width 0.225 um failed 791_m1.4 and met1.4, and an inner
box of 0.62 um failed psdm.1 or nsdm.1. An earlier run of the same kind had
shown that the corner mcon of a 0.23 um ring broke m1.5, so the corner mcons
of the top and bottom rows now keep m1.5 from the ring's ends, and
tests/test_rings.py sweeps inner sizes from 0.63 to 1.225 um to hold that. CI
does not repeat the DRC runs.

``kiepair.rings.ring_device(device, clearance=0.3, width=0.41)`` rings a
``Device`` from ``nfet`` or ``pfet``, ``clearance`` um clear of everything
drawn in its cell, implants and n-well included. An nfet gets a substrate
ring and a pfet an n-well ring. The ring is labelled B on the met1 of its
lower side and added to ``device.terminals`` under B. It returns the outer
edge of the tap as a DBox in um. The clearance must be at least 0.17 um, the
li1 spacing between ring and device (li.3), and a device can be ringed only
once. Four devices ringed at a clearance of 0.17 um had no violation in the
same kind of run: an nfet of 0.42/0.15 in a ring 0.41 um wide, a pfet of four
2/1 fingers with dummies and both gate contacts, a pfet of 0.42/0.15 with a
bottom gate contact in a ring 0.23 um wide, and an nfet of 2/8 in a ring
0.23 um wide.

``kiepair.rings.ring_closure(cell, guarded, ring_layer="tap", implant=None)``
returns the faults of a ring as a list of strings, empty when the merged
shapes of ``ring_layer`` (tap, li1 or met1) form exactly one polygon with one
hole, every shape of ``guarded`` lies in that hole, and li1 and met1 each
cover the whole ring, so its straps are unbroken. ``guarded`` holds DBox or
DPolygon shapes in um. With ``implant`` set to ``psdm`` or ``nsdm``, only
the ring layer under that implant counts, which picks the substrate ring or
the n-well ring of a cell that has both.
``kiepair.rings.ring_closure_gds(path, cell_name, ring_layer="tap", implant=None)``
does the same for a cell read from a GDS file and guards the devices of the
ring's region, the n+ diffusion outside any n-well and its gates for a
substrate ring (psdm), the p+ diffusion inside the n-well and its gates for
an n-well ring (nsdm), and every diffusion without an implant. Both raise
ValueError for a missing cell, file or layer, an unknown implant, an
unreadable file, an empty ``guarded`` list and a region with no device.

The same check runs from the shell::

   python3 -m kiepair.rings FILE.gds CELL [--layer tap] [--implant psdm | nsdm]

It prints each fault and ends with ``ring closure PASS`` (exit 0),
``ring closure FAIL`` (exit 1) or ``ring closure ERROR`` (exit 2).

``kiepair.verify.implant.implant_faults(path, cell_name)`` returns every
edge of diffusion or tap that psdm or nsdm over it encloses by less than
psd.5a or nsd.5a (0.125 um), as ``ImplantFault`` entries of the rule, the
middle of the edge in um and its enclosure in um. An edge on the implant's
edge counts with 0 um. The kit lets a tap's edge butt diffusion of the
other implant; no cell of kiepair butts one, and this check counts such an
edge as a fault too. It raises ValueError for a missing or unreadable file,
a missing cell and a cell with no diffusion or tap. ``signoff run`` does not
judge these rules: the kit's KLayout deck on this machine has no psd.5a or
nsd.5a, and its drc at commit 3b940a2, Magic's full rules included, passed
the cells whose strips were flush with their psdm. ``make test`` therefore
runs the check on every cell in build/gds (tests/test_implant.py).

``kiepair.draw.write_gds(layout, path)`` writes a layout without GDS time
stamps.

``kiepair.verify.supply.check_supplies(layout, cell_name, ground="VSS",
supplies=("VDD",))`` and ``check_gds(path, cell_name, ground, supplies)``
return the findings of the metal-only supply check, an empty list when it
passes.

Example
~~~~~~~

The script below draws a four-finger pfet with end dummies and gate contacts
at both ends, rings it in its own n-well, checks the ring and writes the
layout. It is run by tests/test_user_guide.py. Its GDS passed drc and lvs in
a ``signoff run --only drc,lvs`` of throw-away cells outside the project,
which CI does not repeat.

.. code-block:: python

   from kiepair.devices import pfet
   from kiepair.draw import write_gds
   from kiepair.rings import ring_closure, ring_device

   # Draw a four-finger device with end dummies
   device = pfet(2.0, 1.0, fingers=4, gate="both", dummies=True, name="pfet_ringed")
   extent = device.cell.dbbox()
   print("device", extent.width(), "um by", extent.height(), "um")

   # Ring it in its own n-well
   outer = ring_device(device)
   print("ring outer edge", outer)
   print("terminals", " ".join(sorted(device.terminals)))

   # Check the ring and write the layout
   print("ring faults", ring_closure(device.cell, [extent], implant="nsdm"))
   write_gds(device.layout, "pfet_ringed.gds")

It prints::

   device 7.61 um by 3.01 um
   ring outer edge (-1.79,-1.215;7.24,3.215)
   terminals B D G S
   ring faults []

Supply check
~~~~~~~~~~~~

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

Centroid check
~~~~~~~~~~~~~~

The centroid check reads a built array from its GDS file and traces every
diffusion island through licon1, li1, mcon, met1, via, met2, via2 and met3
to the labelled nets, never by cell or instance names. An island whose
source or drain reaches a group's net belongs to that group, and an island
whose every terminal reaches the supply is a dummy. Each group must hold
exactly the number of units you give for it, because a point-symmetric pair
of units lost to the dummies leaves every centroid on the centre. The unit
pitch is the most common step between the group units' centres. In a single
row or column the pitch across it is the step to the dummies beside it. The
dummy ring is every position within one pitch of a group unit, side or
diagonal, that holds no group unit, and each must hold a dummy. The centre
is the mean of those dummies, so dummies further out, such as the dummies of
the dac6 bias slice, don't move it. Each group's centroid must lie within
5 nm of the centre::

   python3 -m kiepair.verify.centroid FILE.gds CELL D0=1 D1=2 D2=4 ... [--supply VSS] [--tolerance 5]

It prints the centre, the pitch and each group's count against its weight
and centroid offset, then each fault, and ends with ``centroid PASS`` (exit
0), ``centroid FAIL`` (exit 1) or ``centroid ERROR`` (exit 2). A wrong count,
a group with no unit at all, an empty ring position and an offset beyond the
tolerance are faults. A missing or unreadable file, a missing cell or label,
a group given without its count or twice, and a unit that joins two groups
are errors. ``kiepair.verify.centroid.check_centroids(path, cell_name,
groups, supply="VSS", tolerance=5.0)``, with ``groups`` a dict of counts by
net, returns the same as a ``CentroidReport``, and ``trace_units`` returns
the traced islands.

On nfet_array5 every group's offset is 0.00 nm. tests/test_centroid.py moves
one of the eight D3 units by 45 nm, which moves D3's centroid by 5.6 nm and
must fail, and by 35 nm (4.4 nm), which must pass, and it checks the sign of
the offset. A row of extra dummy cells two pitches below the ring must leave
the check passing, and an array without its top dummy row must fail. The
case tests/cases/centroid/bit5_pair_dummies.toml draws a 9 x 7 array of the
dac6 weights with one point-symmetric pair of bit-5 units as dummies. Every
centroid stays at 0.00 nm, and the check fails on the count alone (30 units
of 32). Arrays of 1 x 5 and 5 x 1 units pass, and one unit moved along the
single row by 15 nm fails.

Gate metal check
~~~~~~~~~~~~~~~~

Metal over a gate shifts its threshold in a way the models don't carry, so
every active unit of an array must see the same metal over its gates. The
gate metal check takes the active units that the centroid check traces,
measures for each the share of its gate area (poly over its own diffusion)
under met1, under met2 and under met3, and fails when a unit's share on a
layer lies more than 2 percentage points from that layer's mean over the
active units. Dummies and islands of no group are left out, and pin shapes
don't count as metal::

   python3 -m kiepair.verify.gate_metal FILE.gds CELL D0 D1 D2 ... [--supply VSS] [--limit 2]

It prints each layer's mean and its worst unit, then each fault, and ends
with ``gate metal PASS`` (exit 0), ``gate metal FAIL`` (exit 1) or ``gate
metal ERROR`` (exit 2) for a missing file, cell or label, a group without
units, a unit without gate area or no active unit at all.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Cell
     - Active units
     - met1 mean
     - met2 mean
     - met3 mean
     - Worst deviation
   * - nfet_array5
     - 25
     - 16.00 %
     - 72.00 %
     - 0.00 %
     - 0.00 points
   * - dac6_array
     - 63
     - 4.70 %
     - 22.27 %
     - 0.00 %
     - 0.00 points

Both rows come from ``make check-gate-metal`` and ``make
check-gate-metal-dac6`` on the layouts of this release. nfet_array5 with
the drains routed as before failed with 33 faults, its worst unit 13.59
points over the met3 mean. tests/test_gate_metal.py holds the check on small
arrays with one unit bare among covered units and one covered among bare
units on each layer, at 1.9, 2.0 and 2.1 points from the mean, and against
a share worked out by hand.

Router
------

``kiepair.route`` draws the wires between the labelled pins of a cell on a
grid of tracks. The tracks of every layer lie at whole multiples of its pitch
from the cell's origin, and a wire has the layer's minimum width unless its
net is given a wider one.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 16 44

   * - Layer
     - Pitch (um)
     - Wire width (um)
     - Spacing (um)
     - Direction
   * - li1
     - 0.34
     - 0.17 (li.1)
     - 0.17 (li.3)
     - both, at four times the cost per length, so it takes only short jogs
   * - met1
     - 0.34
     - 0.14 (m1.1)
     - 0.14 (m1.2)
     - horizontal
   * - met2
     - 0.46
     - 0.14 (m2.1)
     - 0.14 (m2.2)
     - vertical
   * - met3
     - 0.68
     - 0.3 (m3.1)
     - 0.3 (m3.2)
     - horizontal

The nodes of a layer lie where its tracks cross the tracks of the layers
above and below it. A via joins two neighbouring layers at a node, and a
stack is a column of vias at one node. Each cut has one landing pad on each
of its metals, longer along the metal's own direction, and a via costs as
much as 0.7 um of wire.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 26 26

   * - Cut
     - Size (um)
     - Spacing (um)
     - Lower pad (um)
     - Upper pad (um)
   * - mcon
     - 0.17 (ct.1_a)
     - 0.19 (ct.2)
     - li1 0.17 by 0.17
     - met1 0.23 by 0.29 (791_m1.4, m1.5)
   * - via
     - 0.15 (via.1a_a)
     - 0.17 (via.2)
     - met1 0.26 by 0.32 (via.4a, via.5a)
     - met2 0.26 by 0.32 (m2.4, m2.5)
   * - via2
     - 0.2 (via2.1a_a)
     - 0.2 (via2.2)
     - met2 0.28 by 0.37 (via2.4, via2.5)
     - met3 0.33 by 0.33 (m3.4)

These pads also meet every minimum area rule without a check of their own.
The smallest pieces are a via pad alone on met1 (0.26 by 0.32 um, or
0.0832 um2 against 0.083 um2 of m1.6) and one met3 step of 0.46 um between
two via2 pads (0.257 um2 against 0.24 um2 of m3.6), and
tests/test_route.py::test_smallest_pieces_meet_area works both out from the
router's own shapes.

``kiepair.route.route(cell, nets, area=None, retries=3)`` routes the nets and
draws their shapes into ``cell``. Each entry of ``nets`` is a
``Net(name, pins, width=None)`` or a ``(name, pins)`` pair, and each pin is a
``Pin(layer, box)`` or a ``(layer, DBox)`` pair in um on li1, met1, met2 or
met3, the form of the ports and terminals that the structures and devices
return. ``kiepair.route.port_pins(cell, name)`` returns the pin shape under
every label ``name`` of the cell and of its instances, so you can route
between the labelled ports of placed cells. ``width`` in um widens every
wire, stub and pad of a supply net. ``area`` is a DBox in um that every wire
keeps inside, by default the extent of the cell. The call returns a
dictionary of ``Routed`` results, whose ``shapes`` list the wires, pads,
stubs, fills and cuts of each net as ``(layer, DBox)`` pairs in um.

A pin is on the grid when a track of its own layer crosses it, wherever the
pin sits between the tracks. The router then draws a stub along that track
from the pin to the nearest via site on either side, or starts at a via site
inside the pin. Where the wire sticks out of the pin across its track, it
covers the pin's whole length, because a wire that ended inside the pin
would leave a neck narrower than the width rule at the pin's edge. A pin at
most 1 um long along its track can also grow straight across to one of the
two tracks on either side that miss it, the grown part as long as the pin,
which lets a drain pad between close neighbours reach a free track below or
above the row. A pin that no track of its layer crosses is refused as off
the grid.

Every shape drawn in the cell before the call is a blockage. The router
traces each pin through li1, mcon, met1, via, met2, via2 and met3 to find
the shapes of its own net, and a wire, stub or pad keeps its layer's spacing
from every other shape, which is measured as a square around the shape, so
it is never less than the rule's distance. A cut keeps the cut spacing from
every other cut, including the cuts of its own net. Gaps narrower than the
spacing between the shapes of one net are filled after routing. Pins that
drawn shapes already join count as one, so such a net needs no wire.

Each net is routed as a tree. An A* search over the three-layer-plus-li1
grid runs from the tree to the nearest pin not yet reached, until every pin
is joined. Nets with a width go first, then the rest in the order given.
When a net fails, everything routed so far is ripped up and the failed net
is routed first, at most ``retries`` times, and then the call raises
``RoutingError``. Its ``net`` and ``pins`` attributes, and its message,
give the net and the pins it left unconnected. A failed call draws nothing.
There is no random choice, and ties are broken by node coordinates, so the
same input always gives the same shapes, and the byte-compare test of the
build covers every routed cell.

The call raises ValueError for a pin off the grid, a pin on another layer
(met4 or poly, say), a pin off the 5 nm grid, outside ``area`` or over no
drawn shape of its layer, a net without pins, two nets with one name, two
nets already joined by drawn shapes, a label that no pin shape carries, and
a bad ``retries``.

The tests in tests/test_route.py route the cases of tests/cases/router: two
pins, four pins on four layers, a pin in a cup of another net under a met2
plate, two crossing nets, a supply of 0.6 um beside a signal, a pin next to
a via of its own net, four nets that only route after a rip-up, pins
already joined, and the pads of the smallest pair. Each must route with every net on one island, no two nets
joined, and every routed shape its layer's spacing from the shapes of other
nets. A pin shut in on every layer must raise RoutingError naming its net
and pin, and a pin off the grid or on met4 must raise ValueError.

Routed cells
~~~~~~~~~~~~

``mirror_1_to_n`` and ``cascode_mirror`` label every output drain pad OUT
and route the OUT net inside the ring after the ring and the source drops
are drawn, so the ring, the gate lines and the IN pad are blockages. In
nfet_mirror4 and pfet_mirror4 the output pads grow to the met1 tracks below
and above the row, and the route passes over the reference on the upper
one. ``matched_pair`` routes S and then DA within 1 um of the row before its
ring is drawn. In nfet_pair both nets stay on met1 below the row, S inside
DA, each grown from its pads. ``unit_array`` no longer calls the router,
because routed risers covered the groups' gates unequally. The signed-off
figures of the four routed cells are under Library structure cells.

The unit pitch puts a drain pad at another offset from the tracks in every
column. At the 9 um pitch of the dac6 unit, which is 19.57 met2 pitches,
the drain pads of one row of 11 units sit 45 to 445 nm past the nearest met2
track, all at different offsets. tests/test_route.py::test_row_of_dac6_units
joins the even and the odd columns of such a row as two nets, so neither can
stay on met1, and every pad must then reach its net through a via of its
own, with every net on one island and every shape its spacing from the
other net. The same routed row, at the 10 um pitch of the first unit, passed
drc in the throw-away run of unit arrays described under Library calls. That
run was not repeated at 9 um.

The case tests/cases/router/dense_pads.toml holds the pads, li1 columns and
gate lines of a 0.42/0.15 pair, whose pads are 0.37 um high and 0.52 um
apart. A single met1 track crosses them and every via site on it comes
within m1.2 of the next pad, so only pins that grow to a free track reach
them.

The routed cells were tried beyond signoff/primitives.toml in one
``signoff run --only drc,lvs`` of 73 throw-away cells outside the project:
the nine routable cases above, nfet and pfet mirrors of 0.42/0.15, 1/0.5
and 2/2 units with 1, 2, 3, 5, 8 and 16 outputs and of 5/1 units with 1 to 5
outputs, cascoded mirrors of 2/2 with 2/1, 2/8 with 2.4/0.5, 0.42/0.15
throughout and 1/1 with 2/0.5, with two to four outputs, and nfet and pfet
pairs of 0.42/0.15, 0.84/0.3, 1/0.5, 2/1, 3/2 and 5/0.5. KLayout's deck and
Magic's full rules found no fault, and LVS matched all 64 cells that have a
schematic. The first such run had found width faults (m1.1) where a wire
left a pin across its edge, which the covering wire described above now
prevents, and tests/test_route.py::test_wire_leaving_pin_side_covers_pin
holds it. CI does not repeat these runs.

``python3 -m kiepair.study.route_time`` times the router on the routed
library cells, each drawn five times, and prints the least time. On one core
(``taskset -c 0``), with unit_array no longer routed, it gave the following.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Router (ms)
     - Whole cell (ms)
   * - nfet_mirror4
     - 27.0
     - 34.1
   * - pfet_mirror4
     - 26.9
     - 33.8
   * - nfet_cascode
     - 5.2
     - 11.6
   * - nfet_pair
     - 13.8
     - 17.9
   * - 1:16 nfet mirror of 2/2 units, the largest routed cell
     - 168.4
     - 186.1

A CI run builds the library cells six times: once in ``make``, once in
tests/test_build.py, which compares a fresh build with that of ``make``, and
once in each of the four planted faults of signoff/primitives.toml, whose
build step remakes only that configuration (``make -B cells-primitives``).
``make test`` and the faults' own check commands reuse the build. The dac6
cells are built five times, in ``make``, twice in tests/test_build.py and
once in each of the two planted faults of signoff/dac6.toml (``make -B
cells-dac6``). dac6_array, the largest dac6 cell, takes no routing, and a
whole build of the dac6 cells took 0.30 to 0.32 s on one core in three runs
of ``taskset -c 7 python3 -m kiepair.build`` at commit 79ccb5e. nfet_array5
is drawn with fixed risers now, so routing takes about 73 ms of each build of
the library cells (the four signed-off routed cells above), or under 0.5 s of
a CI run.

Unit bench
----------

benches/dac6/unit.sp feeds 16 uA into IREF and 4 uA into ICAS of the
extracted bias slice and holds the D pin of one extracted unit, swept from
0.6 to 1.6 V. The stretch row unit_mid has no limit and gives the source drain
voltage of the unit (node MID) at D = 0.6 V, as a measure of the headroom of
M_S and M_C. The results below were measured by ``signoff run
signoff/dac6.toml`` on the extracted netlists at the corners tt, ss and ff,
at commit 79ccb5e. The last column is the standard deviation of the same
figure over 100 fixed-seed mismatch samples at tt, from ``signoff sim
signoff/dac6.toml unit --corner tt --samples 100`` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 16 30 16 22 16

   * - Row
     - Figure
     - Limit
     - Result
     - Mismatch sigma at tt
   * - unit_current
     - unit current at D = 1.2 V
     - 0.97 to 1.03 uA
     - 1.0021 to 1.0032 uA
     - 0.0103 uA (0.981 to 1.025 uA)
   * - unit_compliance
     - largest minus smallest unit current over the sweep
     - at most 7.9 nA
     - 0.37 to 0.91 nA
     - 0.039 nA
   * - unit_mid
     - source drain voltage at D = 0.6 V
     - stretch
     - 0.214 V (ff) to 0.376 V (ss), 0.280 V at tt
     - 6.7 mV

The unit's own sigma predicted by ``size_unit`` at tt is 0.96 percent, and
the 16 reference units add a quarter of that through VBN, so the bench should
show 0.99 percent. The 100 samples gave 1.03 percent, 4 percent more.

The length of M_B was chosen with the first unit (M_S 2/8 um) from ``signoff
sim signoff/dac6.toml unit --schematic`` runs at L = 1.5, 1.75, 1.8, 2.0, 2.5
and 3.0 um. A length of 1.75 um put MID at 0.279 V at tt, against a target of
about 0.28 V. MID depends on M_B and the cascode, which the resizing of M_S
left alone, and it reads 0.280 V at tt with the present unit.

Bits bench
----------

benches/dac6/bits.sp feeds 16 uA into IREF and 4 uA into ICAS of the
extracted dac6_array and holds every bit bus N0 to N5 at 1.2 V through its own
source. It prints each bit's current over 2^k uA at that point, and sweeps N5
from 0.57 to 1.0 V, the planned range of the cascode drain, in 43 mV steps for
the compliance of bit 5. Under signoff's rshunt each point of a sweep over the
extracted array takes its own gmin stepping at tt, about 4 s a point, which
is why the sweep has eleven points and the bit currents come from one
operating point. The rows are own rows of signoff/dac6.toml, measured at
commit 79ccb5e by ``signoff run signoff/dac6.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Row
     - Figure
     - Limit
     - Result
   * - bit_error
     - largest magnitude of a bit's current over 2^k uA, minus one
     - at most 1 percent
     - 0.367 (tt), 0.301 (ss), 0.445 (ff) percent
   * - bit_compliance
     - largest minus smallest bit 5 current as N5 moves from 0.57 to 1.0 V
     - at most 25 nA
     - 8.81 (tt), 6.88 (ss), 14.21 (ff) nA

The six ratios differ by less than 0.03 percent at each corner, so
bit_error is the gain from IREF to the array, which every bit shares. The
schematic of dac6_array reads 0.028 percent at tt (``signoff sim
signoff/dac6.toml bits --schematic --corner tt``), so the wiring of the
extracted netlist adds about 0.34 percent. By estimate, the 16 uA of IREF
drop about 0.4 mV along the met1 VBN lines of the bias rows between the
spine and the reference drains, which through a gm/ID of about 11 1/V would
account for it. No run has separated that term. The gain moves full scale,
not DNL or INL.

Over 40 fixed-seed mismatch samples at tt (``signoff sim signoff/dac6.toml
bits --corner tt --samples 40`` at commit 79ccb5e), bit_error had a sigma of
0.63 percent (0.34 to 2.57 percent) and bit_compliance one of 0.48 nA (7.63
to 9.77 nA). The ratios of bits 0 to 5 had sigmas of 1.19, 0.72, 0.79, 0.54,
0.43 and 0.40 percent. Bit 0 is a single unit, so a mismatch sample can carry
it past the 1 percent of bit_error, a systematic row judged at the three
corners without mismatch.

tests/test_bits_bench.py runs the bench on stand-ins of dac6_array whose bit
currents are known: the largest error on bit 0 and on bit 5 with both signs,
errors of 1.01 and 0.99 percent, resistors on N5 that give 25.29 and 24.71 nA
of compliance, an open bit, a shorted array and a sweep that misses an end.
It also holds the bench's IREF to 1 uA for each reference unit of the block
description (design review, R29).

Dc bench
--------

benches/dac6/dc.sp sweeps a code source from 0 to 63 in one .dc sweep, and
B-sources decode it into D0 to D5 at 0 or VDD, so each code starts from the
solution of the one before. Each output has the load of the specification,
10 kOhm to a fixed 1.8 V and 1 pF, and a zero-volt source in series measures
its current. IREF is 16 uA (1 uA for each reference unit) and ICAS 4 uA. The
deck writes the 64 code currents of IOUTP and IOUTN to dc_codes.txt, and
``python3 -m kiepair.measure.linearity`` reads that table and prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - full_scale_ua
     - IOUTP current at code 63
   * - dnl_lsb
     - largest magnitude of (I(k) - I(k - 1)) / LSB - 1 over the 63 steps,
       LSB = (I(63) - I(0)) / 63 of the same run
   * - inl_lsb
     - largest magnitude of (I(k) - I(0)) / LSB - k over the 64 codes
   * - zero_code_na
     - IOUTP current at code 0 as the deck reads it, the simulator's node
       shunts and gmin included
   * - lsb_ua, dnl_worst_code, inl_worst_code
     - the endpoint LSB and the codes of the worst DNL step and INL, the
       lowest code on a tie

The post script refuses a missing table, a code missing, repeated or out of
order, a garbled line, a current that is not finite and an LSB that is not
positive, with an ERROR line and no figure.

Under signoff's compatibility mode (ngbehavior=hsa) Newton fails from the
previous code's solution at nearly every code, so every point ends in gmin
stepping. The deck sets ``noopiter`` to skip the cold Newton attempt before
it, and [spice] of signoff/dac6.toml selects KLU. In one tt sweep each on
one core, on the extraction of dac6 with the VSS pieces joined, KLU took
33 s of analysis and the default solver 90 s, with the same figures to 1e-8
LSB (15,100 and 15,406 Newton iterations).

The figures below are from ``signoff run signoff/dac6.toml`` at commit
2c7465f, on the extraction with the VSS pieces joined. DNL and INL are judged
as mean plus three sigma over 40 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 18 32 20 30

   * - Row
     - Limit
     - Result
     - Worst sample
   * - full_scale
     - 59.85 to 66.15 uA
     - 63.214 (tt), 63.173 (ss), 63.264 (ff) uA
     - 62.781 to 63.592 uA over the samples, sigma 0.194 uA
   * - dnl
     - mean + 3 sigma at most 0.5 LSB
     - 0.2085 LSB
     - 0.2152 LSB (sigma 0.0427 LSB)
   * - inl
     - mean + 3 sigma at most 0.5 LSB
     - 0.1272 LSB
     - 0.1239 LSB (sigma 0.0239 LSB)
   * - area
     - at most 15,000 um2
     - 9,035.2 um2
     -

Without mismatch the DNL is 0.0017, 0.0014 and 0.0020 LSB (tt, ss, ff),
largest at the carry into code 32, and the INL 0.0019, 0.0015 and
0.0029 LSB. The zero-code current is 0.37 nA at tt and 0.54 nA at ss, most
of it drawn by the 1 TOhm shunt on every node (rshunt=1e12 in [spice] of
signoff/dac6.toml) and by gmin across the switch junctions, so these figures
bound the block's own leakage at code 000000 from above and do not give it.
Full scale lies 0.34 percent above 63 uA at tt, which is the gain from IREF
to the array that the bits bench also shows.

The fault msb_unit_removed (tests/faults/msb_unit_removed.patch) turns the
first bit-5 cell of the assignment into a dummy in the layout and the
schematic of a copy, so bit 5 has 31 units on the unchanged grid, and
``make -B cells-dac6 update-cells extract-dac6`` builds the copy. In the same
run spec:dnl caught it at 1.227 LSB of mean plus three sigma over the 40
samples (mean less three sigma 0.736 LSB), since the carry step into code 32
is then about -1 LSB.

tests/test_dc_bench.py checks the arithmetic on made-up tables of 64 code
currents with known answers: an ideal table, a single wide step, two wide
steps in both orders, the worst INL at a low and at a high code, ties, a
non-monotonic step (DNL -1.2), and broken tables, which must fail. It runs
the deck through ngspice on a stand-in dac6 whose bit k sinks 2^k uA times
(1 + e_k) with unequal e_k and holds the printed figures to the hand values,
and four planted bugs of the deck (decoders swapped, half-code steps, IREF
doubled, a sense source reversed) must each fail it.

ACM model
---------

kiepair.acm holds the all-region (ACM) model of the simple current mirror of
the reference paper as numpy functions of the inversion level i_f. Every
function takes arrays or numbers and raises ValueError, naming the parameter,
for a value that is not finite, an i_f at or below 0, an n below 1 or a fit
value that is None.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Call
     - Equation
     - Returns
   * - ``pinch_off(i_f, phi_t)``, ``inversion_level(v, phi_t)``
     - 5
     - VP - VS in V, and its inverse
   * - ``gm_over_id(i_f, n, phi_t)``
     -
     - gm/ID in 1/V
   * - ``output_resistance(i_f, i_s, early, alpha, gain)``
     - 6
     - Rout in Ohm, with early = L V_A in V
   * - ``input_resistance(i_f, i_s, n, phi_t)``
     - 7
     - Rin in Ohm
   * - ``gain_error_vt0(i_f, delta_vt0, n, phi_t)``
     - 8
     - gain error of a VT0 step VT2 - VT1
   * - ``gain_error_beta(i_f, delta_beta)``
     - 9
     - gain error of a relative beta step
   * - ``gain_error_rout(i_f, n, phi_t, early, alpha)``
     - 11
     - gain error into a second identical mirror
   * - ``noise_current(i_f, i_s, gain)``
     - 19
     - input-referred thermal noise in A2/Hz
   * - ``bandwidth(i_f, mu, n, phi_t, length, gain)``
     - 21
     - -3 dB bandwidth in Hz, length in m, as printed
   * - ``bandwidth_eq20(i_f, mu, phi_t, length, gain)``
     - 20
     - the same from eq. 20 with the paper's input capacitance, which
       carries no n
   * - ``input_voltage(i_f, vt0, n, phi_t)``
     - 22
     - V_GS of the input in V
   * - ``second_harmonic(...)``, ``third_harmonic(...)``
     - 25, 26
     - HD2 and HD3 against the input amplitude

``noise_current`` evaluates eq. 19's bracket as i_f (2s + 1)/(6 (s + 1)^2)
with s = sqrt(1 + i_f), the same expression without the cancellation that
cost the printed form 1.3e-4 of its value at i_f = 1e-6.
tests/test_acm_model.py holds it against 50-digit decimal arithmetic at i_f
from 1e-6 to 100.

The fits come from ``kiepair.acm.fit.fit_device(sweep)``, which takes a
``Sweep`` of the magnitudes of VGS and ID, gm and gds from a .dc run in saturation and returns
n and Is fitted together over i_f from 0.01 to 100, n read from the gm/ID
maximum, VT0 at i_f = 3, L V_A and alpha. kiepair.acm.runs writes and runs the
ngspice decks of the fits and of the mirror benches on the kit's combined
model library. For example, the unit source of dac6 at tt::

    from kiepair import acm
    from kiepair.acm import fit, runs

    corner = runs.corners()["tt"]
    device = runs.Device("nfet", 2, 8)
    swept = runs.run_sweep(device, corner, "build/fit_unit")
    unit = fit.fit_device(swept.sweep)
    print(unit.n, unit.n_peak, unit.i_s, unit.vt0)
    print(acm.gain_error_vt0(1.0, 0.001, unit.n, unit.phi_t))

``make study`` writes doc/acm_study.rst with the fitted values of nfet_01v8
and pfet_01v8 at 120/1.2, 2/8, 2.4/0.5 and 0.42/1.75 at tt, ss and ff, and
each comparison of the model with ngspice beside the paper's own figures. Its
own 36 decks took 27.8 s on 8 cores in the run at commit 91ecb87. Before them
it runs the sizing study (95 fit sweeps and mismatch decks, about 145 s with
three at a time), the noise study (24 .noise decks, about 40 s) and the
mirror study with its three 100-sample sign-off runs, whose sections the page
takes in. ``make check-acm`` runs the 2/8 source of the first dac6 unit at tt and five
inversion levels, checks both readings of n against 1.3 to 1.8 and every
second reading of the study, and fails on a figure that is not finite.
