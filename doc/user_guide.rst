kiepair user guide
==================

kiepair is a Python library on klayout.db that draws SKY130 nfet_01v8 devices
from the kit's layer rules, together with p+ tap strips and substrate rings,
and the cells of dac6, a 6-bit current-steering DAC built from them. Every
layout is drawn in code. Every schematic is written by its own script from the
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

The commands above were run once on a fresh clone, in a new virtual
environment that held only pip and setuptools, with HOME set to an empty
folder.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Wall time and result
   * - ``make``
     - 4.5 s, including the download and install of klayout, pytest and
       pytest's own dependencies
   * - ``make test``
     - 5.3 s, 234 tests passed
   * - ``pip install -e .`` (another new environment)
     - 4.9 s, after which ``import kiepair`` works from any folder
   * - ``bash .ci/run`` (a third new environment, under ``taskset -c 0,1``)
     - 15.0 s, ending in ``SIGNOFF OPEN``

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
     - installs missing Python packages, draws every layout and writes every
       schematic
     - build/gds/CELL.gds, build/cells/CELL.spice
   * - ``make test``
     - runs the tests
     - pytest report
   * - ``make signoff``
     - runs ``signoff run signoff/dac6.toml``
     - build/signoff/dac6/report.json

Layouts are written without GDS time stamps, so two builds of the same
sources give byte-identical files.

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

``kiepair.devices.nfet(w, l, fingers=1, gate="top", dummies=False, kit="sky130A", layout=None)``
draws an nfet_01v8 in a new cell and returns a ``Device``.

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
     - where the gate contact bars go: ``top``, ``bottom``, ``both`` or
       ``none``
   * - ``dummies``
     - adds a poly dummy of length ``l`` at both ends of the row
   * - ``kit``
     - the PDK, which must be sky130A
   * - ``layout``
     - a ``klayout.db.Layout`` with a 1 nm database unit to draw into, or a
       new one when not given

The ``Device`` holds ``layout``, ``cell``, ``model`` (the kit's subcircuit
name), ``w``, ``l``, ``fingers`` and ``terminals``. The terminals map S, D and
G to lists of ``(layer, DBox)`` pairs in um, each an li1 shape of that
terminal. Sources and drains alternate from the left, starting with a source.
The gates of all fingers share one contact bar at each contacted end, but
sources and drains are not strapped to each other yet, so a multi-finger
device needs its own source and drain wiring.

``kiepair.rings.tap_strip(cell, left, right, bottom, implant_bottom=None, implant_top=None)``
draws a horizontal p+ tap strip into ``cell`` with licon1, li1, mcon and a
met1 strap over it. The strip runs from ``left`` to ``right`` and is 0.41 um
high from ``bottom``. It must be at least 0.41 um long, which holds one licon
with licon.7 of tap on both sides. The psdm implant covers the strip and
reaches psd.5a above it, unless ``implant_bottom`` and ``implant_top`` give
its edges, which must not lie inside the tap. It returns a ``Strap`` whose
``tap``, ``li`` and ``met1`` are DBox shapes in um.

``kiepair.rings.substrate_ring(cell, inner, width=0.41)`` draws a closed p+
tap ring around the box ``inner``, given as a DBox or as ``(left, bottom,
right, top)`` in um. The ring carries licon1, li1, mcon and a met1 strap over
its whole width, and its psdm grows psd.5a beyond the tap on both edges. It
returns the outer edge of the tap as a DBox in um.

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
     - the implant hole must keep 0.38 um of psdm spacing (psdm.1) after
       psd.5a on both sides

Both limits were tried once with ``signoff run --only drc`` on a set of
throw-away cells outside the project. Rings of width 0.23 um around an inner
box of 0.63 um and of 5 um by 3 um, and a tap strip of 0.41 um, had no
violation in KLayout's deck or Magic's full rules. A ring one grid step
narrower failed 791_m1.4, and an inner box of 0.62 um failed psdm.1. CI does
not repeat that run.

``kiepair.rings.ring_closure(cell, guarded, ring_layer="tap")`` returns the
faults of a ring as a list of strings, empty when the merged shapes of
``ring_layer`` (tap, li1 or met1) form exactly one polygon with one hole and
every shape of ``guarded`` lies in that hole. ``guarded`` holds DBox or
DPolygon shapes in um. ``kiepair.rings.ring_closure_gds(path, cell_name,
ring_layer="tap")`` does the same for a cell read from a GDS file and guards
every diffusion in it. Both raise ValueError for a missing cell, file or
layer, an unreadable file and an empty ``guarded`` list.

``kiepair.draw.write_gds(layout, path)`` writes a layout without GDS time
stamps.

``kiepair.verify.supply.check_supplies(layout, cell_name, ground="VSS",
supplies=("VDD",))`` and ``check_gds(path, cell_name, ground, supplies)``
return the findings of the metal-only supply check, an empty list when it
passes.

Example
~~~~~~~

The script below draws a four-finger device with end dummies, rings it 1 um
clear of its implant, checks the ring and writes the layout. It is run by
tests/test_user_guide.py, and its GDS had no violation in a
``signoff run --only drc`` of the throw-away cells named above.

.. code-block:: python

   from kiepair.devices import nfet
   from kiepair.draw import write_gds
   from kiepair.rings import ring_closure, substrate_ring

   # Draw a four-finger device with end dummies
   device = nfet(2.0, 1.0, fingers=4, gate="top", dummies=True)
   extent = device.cell.dbbox()
   print("device", extent.width(), "um by", extent.height(), "um")

   # Ring it 1 um clear of its implant
   outer = substrate_ring(device.cell, extent.enlarged(1.0, 1.0))
   print("ring outer edge", outer)

   # Check the ring and write the layout
   print("ring faults", ring_closure(device.cell, [extent]))
   write_gds(device.layout, "nfet_ringed.gds")

It prints::

   device 7.61 um by 2.59 um
   ring outer edge (-2.49,-1.54;7.94,3.87)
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
