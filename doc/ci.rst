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

The table gives runs of ``.ci/run`` on clean clones of main. The 8-core
column is the run at 0a36c05 (this change: the bias chain resized for the
supply current over mismatch, the 30 samples of row icc_mc_ends, and the
wake bench's run without the tone at steps of at most 0.5 ns), on
2026-12-23; for its first 27 minutes a study of three ngspice runs at a time
shared the machine. The 2-core column is older: a run under ``taskset -c
0,1`` at 58e8912, whose safe-level test ran one frequency instead of three,
and it ran the safe bench in signoff as the row safe_input, which is no row
since; that took some 2.5 minutes of one core at each corner, not measured
apart. The 2-core run was not made again on 0a36c05, so whether CI now ends
within the hour on 2 cores is not known; it did not at 58e8912 (63 min),
and 0a36c05 adds 30 dc runs of a few seconds each and a longer wake run
without the tone.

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
     - 39 s
     - 1 min
   * - ``make test`` (1033 tests and 5 known misses at 0a36c05)
     - 470 s
     - 541 s
     - 9 min
   * - signoff: drc, lvs, pex (18 cells)
     - 490 s
     - 34 s
     - 9 min
   * - signoff: the benches at every corner, end and sample
     - 2674 s
     - 1130 s
     - 45 min
   * - signoff: six faults
     - 353 s
     - 349 s
     - 7 min
   * - signoff in all (its checks overlap)
     - 3029 s
     - 1480 s
     - 52 min
   * - ``make extraction`` (30 ngspice runs on 3 workers)
     - 214 s
     - 156 s
     - 4 min
   * - all
     - 3776 s (63 min)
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
