Figures after extraction
========================

The binding rows of the specification (S21, S11, NF and IIP3 over 1.71 to
1.98 GHz) are met after extraction at tt, slow_hot and fast_cold, with the
least margin in NF at slow_hot (0.05 dB). ``scripts/extraction_figures.py``
runs the signal path's own testbenches on the schematic netlist of
``cascode`` and on its extracted netlist (Layout of the signal path, section
Own extraction), at the three corners, and sets the two side by side with
the limit of each row. ``make extraction`` runs it, and CI runs it after signoff.

The testbenches are those that the sizing is held against (Sizing the
cascode, section Held against ngspice). They feed VB1 and VB2 from the
ideal feeds of the ``[testbench]`` table of the sizing file, put a 150 fF
pad on each RF port, and take each corner's supply, temperature and kit
libraries from the specification. The bias cell is not part of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - Taken over the band as
   * - S21
     - ``sp`` at the seven frequencies of ``[prediction.*]``, 1.71 to
       1.98 GHz
     - the least value
   * - S11
     - the same ``sp`` run
     - the greatest value
   * - NF
     - ``.noise`` at the same frequencies, from a 50 ohm source at 290 K
       into a noiseless load
     - the greatest value
   * - IIP3
     - a two-tone transient of -30 dBm tones for each pair of
       ``iip3_pairs`` (1.71/1.72, 1.84/1.85 and 1.97/1.98 GHz), read by
       ``benches/ip3.py`` over one 100 ns period of the spacing
     - the least over the three pairs, each pair giving the lower of its
       two intercepts

Running it
----------

You need the schematic netlist (``make netlists``) and the extracted
netlist. Each must define ``.subckt cascode RFIN RFOUT VCC VB1 VB2 GND``
with its ports in exactly this order, because the testbenches connect them
by position. Run from the project's root::

    build/venv/bin/python scripts/extraction_figures.py \
        --schematic build/netlist/cascode.spice \
        --extracted build/pex/cascode.spice \
        --sizing spec/cascode_sizing.toml --spec spec/lna.toml \
        --jobs 3 --out build/extraction

The script makes 30 ngspice runs: for each netlist and corner, one ``sp``,
one ``.noise`` and three two-tone transients. Each run has its own folder
under ``build/extraction/runs/`` and one ngspice thread. ``--jobs`` sets
the number of worker processes, each running one ngspice at a time
(default 1). The ``sp`` and ``.noise`` runs take about 0.1 s each and run
first, so that a netlist that ngspice refuses stops the script within a
second. A two-tone transient takes 14 to 21 s, and the whole script took 104 s
with ``--jobs 3`` on a shared machine of 8 cores (the run of the table
below). The script prints a line for each finished run,
then the table, then the frequency (or tone pair) at which each figure of
the extracted netlist falls.

Every input is checked before the first run. The script stops with exit
status 2, and writes no table, when a netlist is missing, has no
``cascode`` subcircuit or has its ports in another order, when the sizing
file cannot be read or lacks the predictions' frequencies and tone pairs
at a corner, when a run fails or its output cannot be read, when a value
is not a finite number, when a figure is missing, or when a netlist or the
sizing file changed while the runs were made. After the first failure no
further run is started. Tables of an earlier run are deleted at the start,
so a failed run never leaves an old table behind.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - every row is met after extraction
   * - 1
     - a row misses its limit after extraction. The tables are written
       and the misses are printed.
   * - 2
     - an input or a run failed; no table is written

The table
---------

The script writes the table as ``extraction_figures.csv`` and as
``extraction_figures.rst`` (a ``list-table``) in the folder of ``--out``.
Both begin with the command, the date, and the path and sha256 of each
netlist and of the sizing file, so that you can tell which run made them.
In the CSV file these header lines begin with ``#``. The limits are the
rows of the specification as ``howtune.spec`` reads them from the locked
limits file.

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - corner
     - tt, slow_hot or fast_cold
   * - figure
     - S21 least, S11 greatest, NF greatest or IIP3 least
   * - schematic, extracted
     - the figure from each netlist, in dB (IIP3 in dBm)
   * - change
     - extracted less schematic
   * - limit
     - the row's limit, at least 14 dB (S21), at most -10 dB (S11), at
       most 2.5 dB (NF) and at least -10 dBm (IIP3). The CSV file gives the
       bound (``>=`` or ``<=``) and the limit in two columns.
   * - margin
     - how far the extracted figure lies inside the limit, negative when
       it misses

Figures
-------

The sizing holds the layout's wiring as allowances (``[layout]`` in
``spec/lna.toml``), so the schematic alone is tuned for capacitance that it
does not have. The wiring of the drawn cell takes 0.13 to 0.50 dB off the
least S21, 0.50 dB at slow_hot, to 15.08 dB. NF rises by 0.09 to 0.17 dB with
the wiring resistance at the input, 0.17 dB at slow_hot, to 2.45 dB, where
the sizing predicts 2.30 dB with its allowances. That is why the sizing
keeps 0.4 dB of margin on NF: with 0.3 dB and the mismatch bound on the
current, an earlier sizing read 2.53 dB at slow_hot after extraction, 0.03 dB
over the row. The run is that of the present sizing (3.584 mA at tt, Q1's
V_CE of 0.72 V, Sizing the cascode, The chosen sizing) and layout, on
2026-12-24. The table below is the run that the documents quote.

.. include:: extraction_figures.rst

V_CE under two tones
--------------------

Row vce_two_tone runs the ip3 bench on the top cell ``lna``, on its
schematic until ``lna`` is laid out. The same bench was also run by hand,
outside signoff and CI, on ``lna`` with ``cascode`` as its own extraction
(``build/pex/cascode.spice``, with wire resistance) and ``bias`` as its
schematic, with probes written by ``python -m howtune.probes --netlist`` on
that netlist, so that each HBT's V_CE is taken at its own pins (``signoff sim
signoff/lna.toml ip3 --schematic --corner CORNER`` in a copy of the tree whose
``build/netlist/lna.spice`` holds that netlist). Runs of 2026-12-24 on the
present sizing and layout, highest V_CE of any HBT over the window, Q2's in
every run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (signoff run)
     - Extracted ``cascode``
   * - tt
     - 1.132 V
     - 1.124 V
   * - slow_hot
     - 1.044 V
     - 1.034 V
   * - fast_cold
     - 1.264 V
     - 1.263 V

Every figure is that of the pair at 1.71/1.72 GHz. The limit is 1.5 V. With
``bias`` as ``signoff extract signoff/lna.toml bias`` writes it as well, the
same runs of 2026-12-24 gave no figure: at slow_hot ngspice stopped on its
first time step (timestep too small, at an HBT of the extracted bias cell),
and at tt and fast_cold it had not finished after signoff's 20 minutes.
