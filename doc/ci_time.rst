CI run time
===========

CI must end within 60 minutes on a machine that may have only two cores, and
every change to a bench or a fault is timed under ``taskset -c 0,1`` to keep
the run below 50 minutes there.

.. list-table::
   :header-rows: 1

   * - Run
     - What it ran
     - Wall time
   * - ``taskset -c 0,1 bash .ci/run`` on a fresh clone, HOME an empty folder, Python packages already installed
     - ``make``, ``make test`` (117 tests), ``signoff run signoff/dac6.toml`` with drc, lvs and pex of dac6_unit and dac6_bias and the unit bench at tt, ss and ff
     - 12 s

Note that the run above did not download the Python packages. On a new
machine, ``pip install -r requirements.txt`` adds the time to fetch scipy,
matplotlib and pytest.
