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

The table gives two runs of ``.ci/run`` on clean clones of main beside the
locked files, with an empty HOME, on 2026-12-23, on the tree of cd03fe8
(Q2's V_CE under the ip3 bench's two tones, row vce_two_tone, and the safe
bench's sweep to -6 dBm). The 2-core column is the run under ``taskset -c
0,1``. On 2 cores CI took 74 minutes, over the hour
(75 minutes on the change before): the budget on 2 cores is not met.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores
     - 8 cores
     - Budget on 2 cores
   * - system packages and Python environment
     - 48 s
     - 30 s
     - 2 min
   * - layouts, netlists and the own extraction
     - 43 s
     - 30 s
     - 1 min
   * - ``make test`` (1057 tests and 5 known misses)
     - 625 s
     - 457 s
     - 9 min
   * - signoff: drc, lvs, pex (18 cells)
     - 552 s
     - 21 s
     - 9 min
   * - signoff: the benches at every corner, end and sample
     - 3103 s
     - 866 s
     - 45 min
   * - signoff: six faults
     - 441 s
     - 412 s
     - 7 min
   * - signoff in all (its checks overlap)
     - 3544 s
     - 1278 s
     - 52 min
   * - ``make extraction`` (30 ngspice runs on 3 workers)
     - 208 s
     - 176 s
     - 4 min
   * - all
     - 4469 s (74 min)
     - 1971 s (33 min)
     - 65 min

The tests run mostly on one core, so they take 457 s on 8 cores and 625 s on
2, where the ngspice runs inside them share the cores. On 2 cores signoff's checks run side by side, so drc, lvs and
pex wait for the benches. The benches' time is mostly a few long transients,
each on one core:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One core for each run
   * - wake
     - 15 (three corners, twelve ends), and 3 for the fault precharge_removed
     - 98 to 123 s
   * - ip3
     - 3
     - 7 to 8 minutes
   * - p1db
     - 3
     - 11 to 12.5 minutes
   * - safe (outside ``signoff run``, by ``signoff sim``)
     - 3
     - 2 to 2.7 minutes
   * - dc, pd, m1_off, ref_off, sp, stab, noise
     - 3 to 42 each
     - under 5 s

The times of ip3, p1db and wake are those of the 8-core run above, each run
sharing the machine with the others, and those of safe are runs of ``signoff
sim`` of the same day with three at a time.

The longest single run is p1db at fast_cold, so on 8 cores or more signoff
cannot end much under a quarter of an hour.
