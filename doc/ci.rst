CI and its budget
=================

``.ci/run`` installs what it uses, builds every layout and netlist from
source with the own extraction of the spirals and of ``cascode``, runs
``make test``, runs ``signoff run signoff/lna.toml`` whole, holds the
predictions at tt against the RF benches (``scripts/hold_predictions.py``),
runs the signal path's figures after extraction (``make extraction``) and
prints ``signoff/pending``. It fails when the tests fail, when signoff fails
outside ``signoff/pending``, when a prediction at tt misses, or when a row of
the extracted signal path misses or its run fails.

The table gives two runs of ``.ci/run`` on clean clones of main, one after
the other on one machine: one on all 8 cores at 86d8cef and one under
``taskset -c 0,1`` (2 cores) at 58e8912, whose safe-level test runs one
frequency instead of three. Both ran the safe bench in signoff as the row
safe_input, which is no row since, so signoff no longer runs it; that took
some 2.5 minutes of one core at each corner, not measured apart. The budget
is set from the 2-core run, and with the bench inside it was over the hour.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores
     - 8 cores
     - Budget on 2 cores
   * - system packages and Python environment
     - 33 s
     - 36 s
     - 2 min
   * - layouts, netlists and the own extraction
     - 30 s
     - 29 s
     - 1 min
   * - ``make test`` (963 tests and 5 known misses)
     - 470 s
     - 537 s (three frequencies in the safe-level test)
     - 9 min
   * - signoff: drc, lvs, pex (18 cells)
     - 490 s
     - 22 s
     - 9 min
   * - signoff: the benches at every corner, end and sample
     - 2674 s
     - 917 s
     - 45 min
   * - signoff: six faults
     - 353 s
     - 238 s
     - 7 min
   * - signoff in all (its checks overlap)
     - 3029 s
     - 1155 s
     - 52 min
   * - ``make extraction`` (30 ngspice runs on 3 workers)
     - 214 s
     - 181 s
     - 4 min
   * - all
     - 3776 s (63 min)
     - 1938 s (32 min)
     - 65 min

The tests run on one core whatever the machine gives, so they take the same
time on both. On 2 cores signoff's checks run side by side, so drc, lvs and
pex wait for the benches. The benches' time is mostly a few long transients,
each on one core:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One core for each run
   * - wake
     - 15 (three corners, twelve ends), and 3 for the fault precharge_removed
     - about 85 s
   * - ip3
     - 3
     - about 6 minutes
   * - p1db
     - 3
     - 9 to 13 minutes
   * - safe (outside ``signoff run``, by ``signoff sim``)
     - 3
     - about 2.5 minutes
   * - dc, pd, m1_off, ref_off, sp, stab, noise
     - 3 to 42 each
     - under 5 s

The longest single run is p1db at fast_cold, so on 8 cores or more signoff
cannot end much under a quarter of an hour.
