RF benches
==========

The RF rows of the specification run on the top cell ``lna`` with its own
bias cell, between 50 ohm ports with 150 fF pads. Until ``lna`` is laid
out, signoff runs them on its schematic. Each bench is a plain ngspice deck
under ``benches/`` with a Python post script where the figure needs one.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - ``sp.sp``
     - ``sp`` from 1.71 to 1.98 GHz, 28 points
     - s21_min_db, s11_max_db; s22_max_db and isolation_min_db for the
       datasheet
   * - ``stab.sp``
     - ``sp`` from 10 MHz to 20.7 GHz, 60 points a decade (200 points)
     - k_min, k_min_ghz (where K is least), mu_min
   * - ``noise.sp``
     - ``.noise`` over the band, source at 290 K
     - nf_max_db
   * - ``ip3.sp``
     - two -30 dBm tones at 1.71/1.72, 1.84/1.85 and 1.97/1.98 GHz
     - iip3_min_dbm; vce_max_v, the highest HBT V_CE over the window
   * - ``p1db.sp``
     - one tone swept in power at 1.71, 1.845 and 1.98 GHz
     - op1db_dbm, the lowest of the three; the peak V_CE under compression

``sp.sp`` and ``stab.sp`` write a Touchstone file of each run into its run
folder under ``build/signoff/``, which you can open in any RF tool.
``benches/sparams.py`` reads it with scikit-rf. K is scikit-rf's own
``Network.stability``, and mu is Edwards and Sinsky's. ngspice's ``sp dec``
takes a whole number of points a decade and stops short of its end, so the
stability sweep ends one point past 20 GHz.

Figures
-------

``signoff run signoff/lna.toml`` on the schematic of ``lna`` (the run of
2026-12-23 on the present sizing, Sizing the cascode, The chosen sizing), with
limits and the margin at the worst corner:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_hot
     - fast_cold
     - Limit
     - Margin
   * - S21, lowest over the band
     - 18.09 dB
     - 16.03 dB
     - 19.79 dB
     - at least 14 dB
     - 2.03 dB
   * - S11, highest over the band
     - -19.14 dB
     - -13.67 dB
     - -14.45 dB
     - at most -10 dB
     - 3.67 dB
   * - NF, highest over the band
     - 1.49 dB
     - 2.24 dB
     - 0.89 dB
     - at most 2.5 dB
     - 0.26 dB
   * - IIP3, lowest of three pairs
     - -6.37 dBm
     - -6.02 dBm
     - -7.60 dBm
     - at least -10 dBm
     - 2.40 dB
   * - HBT V_CE under the two tones, highest (row vce_two_tone)
     - 1.132 V
     - 1.044 V
     - 1.264 V
     - at most 1.5 V
     - 0.236 V
   * - NF (stretch)
     - 1.49 dB
     - 2.24 dB
     - 0.89 dB
     - at most 1.5 dB
     - missed by 0.74 dB
   * - Rollett K, least from 10 MHz to 20.7 GHz (stretch)
     - 7.06
     - 7.01
     - 6.63
     - above 1
     - met
   * - S22, highest over the band (datasheet)
     - -3.52 dB
     - -3.44 dB
     - -3.21 dB
     -
     -
   * - reverse isolation, least (datasheet)
     - 58.1 dB
     - 57.0 dB
     - 59.1 dB
     -
     -

In every tone pair the upper product, 2 f2 - f1, gives the lower intercept,
which is the one taken. The highest V_CE under the two tones is Q2's, with
the pair at 1.71/1.72 GHz, at every corner. Over 30 mismatch samples at tt
(row s21_mc) S21 runs from 17.65 to 18.65 dB in the same signoff run.

Compression
-----------

``p1db.sp`` runs one transient at each frequency whose input level steps
from -40 dBm up to -8 dBm: 20 ns at each of the six lowest levels, then
80 ns at each 1 dB step from -18 dBm. Under compression the DC level of
Q1's base and of V_B2 settles over 30 to 50 ns, and at slow_hot the gain
falls while it settles, so shorter steps read OP1dB high (2.36 dBm with
20 ns steps against 0.96 dBm with each level held for 150 ns, at 1.98 GHz).
``benches/p1db.py`` fits the tone over the last 10 ns of each step, takes
the gain at -40 dBm as the small-signal gain and interpolates the 1 dB
point. A corner's run takes 9 to 13 minutes of one core. Figures of the
same signoff run of 2026-12-23 (1.71 / 1.845 / 1.98 GHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Input P1dB
     - OP1dB
     - Lowest OP1dB (at least 0 dBm, stretch)
   * - tt
     - 18.71 / 18.65 / 18.08 dB
     - -11.73 / -11.56 / -10.98 dBm
     - 5.98 / 6.09 / 6.09 dBm
     - 5.98 dBm
   * - slow_hot
     - 17.21 / 16.80 / 16.01 dB
     - -15.00 / -14.34 / -13.64 dBm
     - 1.22 / 1.46 / 1.37 dBm
     - 1.22 dBm
   * - fast_cold
     - 19.81 / 20.23 / 20.00 dB
     - -10.71 / -10.86 / -10.52 dBm
     - 8.10 / 8.37 / 8.48 dBm
     - 8.10 dBm

The gain of a transient at -40 dBm is not S21: at fast_cold it first rises
by up to 1.2 dB before it compresses (a run of an earlier sizing; not read
again on this one). The highest V_CE under compression (vce_peak_v, the
highest of any HBT) is 2.46 V (tt), 2.01 V (slow_hot) and 3.00 V
(fast_cold) in the same run; on earlier sizings it was Q2's, at the top of
the sweep (4.59, 3.87 and 5.46 V before QD).
The collector swings far past BVCEO there; no row holds V_CE under
compression, and the datasheet gives these figures with the safe input level
of the safe bench (Bias cell, Safe input level).

Stability
---------

The first run of the stab bench found K of -13.2 at 74 MHz at tt and -36.7
at 83 MHz at fast_cold, with S11 above 0 dB there (slow_hot stayed stable).
QR's base then carried N R_b of 240 kohm, so QR looked inductive from VB1, and
with Q1's base network it rang near 70 MHz: a 1 ns kick on VB1 died by
only 1.4 times in 50 ns at fast_cold. A capacitor from VB1 to ground of
20 pF, from QR's base to ground of 2 pF, or across N R_b of 0.5 pF each
removed it; the last is one MIM unit and kept the wake-up figures (gain
error 0.040 dB and V_CE without the tone 1.446 V at fast_cold, 2.625 V and
-40 C), where 2 pF across N R_b raised the gain error to 0.26 dB and 2 pF
from QR's base raised V_CE to 1.484 V. These were runs of copies of the
netlist by hand. The bias cell now holds that MIM (CRN_1).

The noise source
----------------

The noise bench cannot be told the corner's temperature, so it takes the
source resistor's own contribution out of the output noise and puts 4 k
290 K R times the power gain in its place. ``tests/test_ip3_bench.py``
checks this once at 85 C, at slow_hot: the resistor held at 290 K by
``dtemp`` gives 3.248 nV/sqrt(Hz) at the output at 1.71 GHz, equal to
sqrt(4 k 290 K 50 ohm G^2) with G^2 = 13.175, G the gain from the source.
The NF of both ways is 2.241 dB, against 2.811 dB with the source left at
85 C (its run of 2026-12-23 on the present sizing).

Two-tone runs
-------------

Each pair runs 300 ns at a 4 ps step with ``reltol=1e-5`` and keeps the last
100 ns, one period of the spacing. Halving the step moved IIP3 by 0.0015 dB.
After 100 ns of settling instead of 200 ns, IIP3 read up to 0.07 dB high,
because the bias of the whole ``lna`` still moves. A run of the three pairs
took 7 to 8 minutes of one core in the 8-core CI run of 2026-12-23 (CI and
its budget). Over the same window the probes take the highest V_CE of every
HBT, and ``benches/ip3.py`` refuses the run when ngspice's log reports an
error or a failed analysis, since a probe that fails keeps its starting value
of 1 V.
