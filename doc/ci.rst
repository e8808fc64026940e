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

The table gives two runs of ``.ci/run`` on clean clones of main at fc7f1cb,
one after the other on one machine: one on all 8 cores and one under
``taskset -c 0,1`` (2 cores). The budget is set from the 2-core run, with
about a fifth in hand.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores
     - 8 cores
     - Budget on 2 cores
   * - system packages and Python environment
     - 29 s
     - 32 s
     - 2 min
   * - layouts, netlists and the own extraction
     - 24 s
     - 26 s
     - 1 min
   * - ``make test`` (882 tests and 5 known misses)
     - 342 s
     - 326 s
     - 7 min
   * - signoff: drc, lvs, pex (17 cells)
     - 428 s
     - 35 s
     - 9 min
   * - signoff: the benches at every corner, end and sample
     - 2343 s
     - 853 s
     - 47 min
   * - signoff: six faults
     - 306 s
     - 225 s
     - 7 min
   * - signoff in all (its checks overlap)
     - 2649 s
     - 1079 s
     - 54 min
   * - ``make extraction`` (30 ngspice runs on 3 workers)
     - 148 s
     - 108 s
     - 3 min
   * - all
     - 3192 s (53 min)
     - 1571 s (26 min)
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
   * - dc, pd, m1_off, ref_off, sp, stab, noise
     - 3 to 42 each
     - under 5 s

The longest single run is p1db at fast_cold, so on 8 cores or more signoff
cannot end much under a quarter of an hour.
