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

The table gives two runs of ``.ci/run`` on clean clones of main, on
2026-12-23. The 8-core column is the run at 0a36c05 (this change: the bias
chain resized for the supply current over mismatch, the 30 samples of row
icc_mc_ends, and the wake bench's run without the tone at steps of at most
0.5 ns); for its first 27 minutes a study of three ngspice runs at a time
shared the machine. The 2-core column is the run under ``taskset -c 0,1``
at a2efac2, which differs from 0a36c05 only in the guides. On 2 cores CI
took 75 minutes, over the hour (63 minutes at 58e8912 before this change):
the budget on 2 cores is not met.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores
     - 8 cores
     - Budget on 2 cores
   * - system packages and Python environment
     - 44 s
     - 36 s
     - 2 min
   * - layouts, netlists and the own extraction
     - 42 s
     - 39 s
     - 1 min
   * - ``make test`` (1033 tests and 5 known misses)
     - 547 s
     - 541 s
     - 9 min
   * - signoff: drc, lvs, pex (18 cells)
     - 650 s
     - 34 s
     - 9 min
   * - signoff: the benches at every corner, end and sample
     - 3234 s
     - 1130 s
     - 45 min
   * - signoff: six faults
     - 424 s
     - 349 s
     - 7 min
   * - signoff in all (its checks overlap)
     - 3659 s
     - 1480 s
     - 52 min
   * - ``make extraction`` (30 ngspice runs on 3 workers)
     - 211 s
     - 156 s
     - 4 min
   * - all
     - 4503 s (75 min)
     - 2252 s (38 min)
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
