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
     - ``make``, ``make test`` (533 tests and the ring check of twelve
       library cells), ``signoff run signoff/dac6.toml`` with drc, lvs and pex of dac6_unit
       and dac6_bias and the unit bench at tt, ss and ff, and ``signoff run
       signoff/primitives.toml`` with drc, lvs and pex of eight device cells
       and four structure cells, three of them routed, the mirror, pmirror,
       cascode and pair benches at tt, ss and ff, and two planted faults
     - 28.2 s
     - 412 MB
   * - the same in a new virtual environment that held only pip and
       setuptools
     - the same, after ``make`` had downloaded and installed klayout, pytest
       and pytest's own dependencies
     - 28.8 s
     - 412 MB

Both runs ended in ``SIGNOFF OPEN`` for both configurations, with every
failing item on the pending list. The router adds about 0.4 s of the run, as
the kiepair user guide, section Router, works out from the time of each
routed cell and the seven builds of the library cells.

Earlier runs of the same kind give the growth. Before the router, with 484
tests and the structure cells, the two runs took 25.3 s and 26.0 s with a
peak of 408 MB and 411 MB. With the eight device cells alone and 398 tests,
they took 21.1 s and 19.9 s with a peak of 412 MB. When CI signed off dac6
alone with 234 tests, they took 11.4 s and 15.0 s with a peak of 412 MB and
410 MB.
