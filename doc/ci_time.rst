CI run time
===========

CI must end within 60 minutes on a machine that may have only two cores, and
every change to a bench or a fault is timed under ``taskset -c 0,1`` to keep
the run below 50 minutes there. The peak memory is the largest resident size
of any one process of the run, as GNU time reports it.

.. list-table::
   :header-rows: 1
   :widths: 40 40 10 10

   * - Run
     - What it ran
     - Wall time
     - Peak memory
   * - ``taskset -c 0,1 bash .ci/run`` on a fresh clone, HOME an empty
       folder, the machine's Python with the packages already installed
     - ``make`` (with ``signoff extract`` of dac6 and the VSS merge),
       ``make test`` (pyflakes, the ring checks of thirteen library cells
       and of dac6, the centroid and gate metal checks of nfet_array5 and
       dac6, the supply check of dac6, the short ACM study and 1456 tests
       with two listed misses), ``signoff run signoff/dac6.toml`` with drc,
       lvs and pex of six cells, the dc bench at tt, ss and ff and over 40
       mismatch samples, the unit and bits benches at tt, ss and ff and
       three planted faults, and ``signoff run signoff/primitives.toml``
       as before
     - 36 min 8 s
     - 803 MB

The run was made at commit 5ee845e while other work ran on the other six
cores of an 8-core machine. It ended in ``SIGNOFF OPEN`` for dac6, with every
failing item on the pending list, and in ``SIGNOFF PASS`` for
signoff/primitives.toml. Of the dac6 run, the spec check took 705 s and the
faults 1,342 s. The spec check runs 49 ngspice decks (the dc bench 43 times,
the unit and bits benches 3 times each), and the fault msb_unit_removed runs
the dc bench's 40 samples again, one after the other, on its own extraction.
signoff ran 107 ngspice decks in all, counted from its run folders (89 for
dac6, 18 for the library cells). The ngspice runs of ``make test`` (the short
ACM and steering studies and the bench stand-ins) were not counted.

One dc sweep of the 64 codes takes about 30 s on one core, because Newton
fails from the previous code's solution at nearly every code under signoff's
compatibility mode and every point ends in gmin stepping. On signoff's whole
netlist of dac6 the same tt sweep took 736 s with KLU, and on the netlist
with the VSS pieces joined 33 s with KLU and 90 s with the default solver,
each on one core with the same figures (kiepair user guide, section
Extraction that sign-off simulates).

A run draws the dac6 cells six times and the library cells seven times.
``make`` draws both, tests/test_build.py draws both once more and the dac6
cells alone once, each of the three dac6 faults draws the dac6 cells of its
copy, and the four faults of signoff/primitives.toml and
msb_unit_removed (through ``make update-cells``) draw the library cells.
``make extract-dac6`` runs twice, in ``make`` and in the copy of
msb_unit_removed.

Earlier runs
------------

.. list-table::
   :header-rows: 1
   :widths: 40 40 10 10

   * - Run
     - What it ran
     - Wall time
     - Peak memory
   * - ``taskset -c 0,1 bash .ci/run`` on a fresh clone, HOME an empty
       folder, the machine's Python with the packages already installed
     - ``make``, ``make test`` (pyflakes, the ring checks of thirteen
       library cells and of dac6_array, the centroid and gate metal checks
       of nfet_array5 and dac6_array, the short ACM study and 1282 tests
       with two listed misses),
       ``signoff run signoff/dac6.toml`` with drc, lvs and pex of dac6_unit,
       dac6_bias and dac6_array, the unit and bits benches at tt, ss and ff
       and two planted faults, and ``signoff run
       signoff/primitives.toml`` with drc, lvs and pex of eight device cells
       and five structure cells, four of them routed, the mirror, pmirror,
       cascode, pair and array benches at tt, ss and ff, and four planted
       faults
     - 150.6 s
     - 803 MB

The run was made at commit 4fbfcd5, with HOME an empty folder, while other
work ran on six other cores of an 8-core machine. GNU time gave the wall time
and the peak memory. It ended in ``SIGNOFF OPEN`` for dac6, with every failing
item on the pending list, and in ``SIGNOFF PASS`` for
signoff/primitives.toml. The dac6 spec check took 51 s of it, most of that
the bits bench at tt, whose sweep over the extracted dac6_array takes a gmin
stepping at every point under signoff's rshunt.

A run draws the library cells six times and the dac6 cells five times.
``make`` draws both, tests/test_build.py draws both once more to compare the
bytes and the dac6 cells alone to check a build of one configuration, each of
the four faults of signoff/primitives.toml draws the library cells of its
copy with ``make -B cells-primitives``, and each of the two faults of
signoff/dac6.toml draws the dac6 cells of its copy with ``make -B
cells-dac6``. ``make test`` and the faults' check commands reuse those
builds. Routing takes about 73 ms of each build of the library cells on one
core, or under 0.5 s of a run, as the kiepair user guide, section Router,
gives. nfet_array5 and dac6_array, the largest cells, are drawn without the
router, and a whole build of the dac6 cells took 0.30 to 0.32 s
on one core. dac6_array measures 4,759.8 um2 with its bias slice and ring. The
short ACM study (``make check-acm``) runs one fit sweep, one mirror deck and
one distortion deck. The gradient study (``make study-array``) and the full
ACM study with the sizing, noise and mirror studies (``make study``) are not
part of CI.

The two runs below were made at commit 1d3de4e at the same time, each on its
own pair of cores of an 8-core machine, beside a third clone that timed the
set-up commands of the kiepair user guide on a third pair.

.. list-table::
   :header-rows: 1
   :widths: 40 40 10 10

   * - Run
     - What it ran
     - Wall time
     - Peak memory
   * - ``taskset -c 0,1 bash .ci/run`` on a fresh clone, HOME an empty
       folder, the machine's Python with the packages already installed
     - ``make``, ``make test`` (the ring check of thirteen library cells,
       the centroid check of nfet_array5, the short ACM study and 841
       tests), ``signoff run signoff/dac6.toml`` with drc, lvs and pex of
       dac6_unit and dac6_bias and the unit bench at tt, ss and ff, and
       ``signoff run signoff/primitives.toml`` with drc, lvs and pex of
       eight device cells and five structure cells, four of them routed,
       the mirror, pmirror, cascode, pair and array benches at tt, ss and
       ff, and four planted faults
     - 55.8 s
     - 408 MB
   * - the same in a new virtual environment that held only pip and
       setuptools, under ``taskset -c 2,3``
     - the same, after ``make`` had downloaded and installed klayout,
       matplotlib, numpy, pytest and their own dependencies
     - 65.4 s
     - 412 MB

Both ended in ``SIGNOFF OPEN`` for dac6 and ``SIGNOFF PASS`` for
signoff/primitives.toml.

Earlier runs of the same kind give the growth. With the unit array and 700
tests, before the ACM study, the two runs took 44.5 s and 44.9 s with a peak
of 411 MB and 412 MB. With the router and 533
tests, before the unit array, the two runs took 28.2 s and 28.8 s with a
peak of 412 MB. Before the router, with 484
tests and the structure cells, the two runs took 25.3 s and 26.0 s with a
peak of 408 MB and 411 MB. With the eight device cells alone and 398 tests,
they took 21.1 s and 19.9 s with a peak of 412 MB. When CI signed off dac6
alone with 234 tests, they took 11.4 s and 15.0 s with a peak of 412 MB and
410 MB.
