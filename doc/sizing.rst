Sizing the cascode
==================

``howtune size cascode`` turns the specification into a sized signal path of
the LNA. It reads the sizing inputs in ``spec/lna.toml``, the rows and
corners of the specification in ``signoff/lna.limits.toml`` and the npn13G2
table of ``howtune char``, searches the sizing with the nodal equations of
the signal path, sizes the bias cell from the result, and writes these files:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``spec/cascode_sizing.toml``
     - every element with its drawn sizes and value, the ideal feeds of the
       testbenches, the sizes of the bias cell, and the predicted figures at
       each corner over the band
   * - ``xschem/cascode.sch``
     - the schematic of the signal path, drawn from a jinja2 template with
       the kit's symbols
   * - ``xschem/cascode.sym``
     - its symbol, for the top schematic
   * - ``xschem/bias.sch`` and ``xschem/bias.sym``
     - the schematic and symbol of the bias cell (``doc/bias.rst``)
   * - ``build/netlist/cascode.spice`` and ``build/netlist/bias.spice``
     - the netlists that xschem writes from the two schematics

Run it from a clone with the Python environment installed::

    howtune size cascode --band 1.71e9,1.98e9 --spec spec/lna.toml

``--band`` replaces the band of the sizing inputs, and ``--out DIR`` writes
all the files into one folder instead. The command prints its progress, the
table of predicted figures at tt and at both extreme corners over the band,
the elements it chose, g_m against tt at each corner with the corner where
it is lowest, and the sizes of the bias cell. The call took 20.9 s in the
benchmark run below, on one thread. The sizing file, the schematics and the
symbols are committed, each with the command that made it in its header, and
a test makes them again and compares (``tests/test_size.py``).

The signal path
---------------

The cell ``cascode`` holds the signal path of the plan: C_in from RFIN, R_b
from the bias feed VB1, L_g, Q1 with C_ex from its base to its emitter, L_e,
the bleed R_bleed from the node between Q1 and Q2 to GND, Q2 with R_stab from
its base VB2 to a node Z, L_d fed through R_cc with C_dec, and the output
match of a shunt C at Q2's collector and a series C_out to RFOUT. C_zero's
units return from Z to VCC and to GND. ``to_supply`` of them (13 of 17) go
to VCC, in the ratio of the V_B2 divider, so that the divider is compensated,
and the rest go to GND. The nodal equations take the supply as AC ground, so
there R_stab runs from B2 to Z and C_zero from Z to ground, which is the
same network. Every element is a kit device: npn13G2 of Nx = 10, cap_cmim,
rppd and the kit's inductor device (the inductor2 PCell, with the model of
``doc/spirals.rst``). Each HBT, MIM unit and rppd segment is an instance of
its own, with no ``m=``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - in
     - RF input, DC blocked by C_in
   * - RFOUT
     - out
     - RF output, DC blocked by C_out
   * - VCC
     - inout
     - supply of the core, VSW of the bias cell
   * - VB1
     - in
     - base feed of Q1 through R_b, from the replica's collector in the bias
       cell
   * - VB2
     - in
     - base of Q2, from the V_B2 divider of the bias cell
   * - GND
     - inout
     - ground and substrate

The bias cell ``bias`` is drawn as a schematic of its own, and the top cell
``lna`` joins it to ``cascode`` (``doc/bias.rst``). The signal path's own
testbenches do not use it. They feed VB1 from an ideal reference current
into one npn13G2 of Nx = 10 whose base has N times R_b, with N the number
of Q1 devices, and VB2 from an ideal source through 5 kohm, the Thevenin
resistance of the divider. These feeds are the ``[testbench]`` table of the
sizing file (0.782 mA and 1.839 V for the present sizing). They are in the
testbenches only and are never drawn. The drawn bias cell is in the
``[bias]`` and ``[bias.*]`` tables.

Sizing inputs
-------------

``spec/lna.toml`` names the limits file and takes every row from it, so no
limit is written twice. It adds what the sizing needs. Its paths are
relative to the project's root, the folder above the one that holds it.

.. list-table::
   :header-rows: 1

   * - Table
     - Holds
   * - ``[band]``
     - band edges and the number of frequencies the search evaluates (7)
   * - ``[ports]``
     - source and load resistance, and the pad load of 150 fF at each RF pin
   * - ``[operating_point]``
     - V_CE of Q1 (1.05 V) and Q2 (1.25 V), and the divider's Thevenin
       resistance at VB2 (5 kohm)
   * - ``[current]``
     - supply current of the bias cell where the total is highest (0.337 mA,
       from the dc bench) and room for mismatch (0.2 mA)
   * - ``[spread]``
     - core current at each corner against tt, 0.992 at slow_hot and 0.906 at
       fast_cold, and ``highest`` (1.394), the largest over every corner at
       both supply ends and both temperature ends, which is fast_cold at
       2.625 V and 85 C. The reference is a PTAT cell (``doc/bias.rst``,
       How the sizing takes the bias).
   * - ``[margins]``
     - how far inside each row the prediction should stay, for extraction
       and for the error of the prediction
   * - ``[tolerances]``
     - the agreement with ngspice that the tests hold: S21 1.5 dB, NF
       0.5 dB, S11 3 dB, IIP3 3 dB
   * - ``[fixed]``
     - C_in, C_zero, R_stab, R_cc, C_dec and R_bleed (100 kohm), which the
       search does not trade
   * - ``[bias]``
     - the bias cell's mirror ratios M1 : M0 = k = 2 and P1 : P0 = p = 3, the
       R_f C_f filter to M1's gate (1 Mohm, 2 pF), the supply switch's drop
       at tt (14 mV), and the precharge: a boost of 9 M0 units, one-shots
       of 350 ns (PRE) and 150 ns (BST) by hand, and 1 pF in each delay
   * - ``[spirals]``
     - trace widths and turns to choose from, and the least Q of L_g at 85 C
   * - ``[search]``
     - ranges of the search variables and its count of evaluations

The corners are those of the specification. Each takes its supply and
temperature from the limits file, the characterisation's corner of its HBT
library (typ, slow for wcs, fast for bcs), and the factors of the kit's
corner libraries on the MIM area capacitance (0.9 at bcs, 1.1 at wcs) and
on the rppd sheet resistance (234, 260 and 286 ohm/sq).

The highest core current at tt is the supply row less the bias cell's
current and the room for mismatch, divided by the largest of the corner
spreads and ``highest``: (6 - 0.337 - 0.2) mA / 1.394 = 3.919 mA. The
least Q of L_g is 9 at 85 C, not the plan's 12, which no inductor2 of 5 to
6 nH reaches under GFil.i (``doc/spirals.rst``). The trace widths end at
25 um, because the corners of a 30 um trace break the kit's slit rule for
TopMetal2 (Slt.c.TM2).

The layout allowances of ``[layout]`` are the wiring of the drawn
``cascode`` as its own extraction gives it: capacitance from RFIN, G, B1,
E1, MID, C2 and RFOUT to ground and from B1 to E1, and wire resistance in
series with Q1's tied bases and emitters. The equations add them to the
signal path, so the predictions are those of the drawn cell, and the search
sizes the output match and the spirals with them (Layout of the signal
path, section Where the margin went).

Equations
---------

**Devices.** Each HBT is a hybrid-pi from the characterisation table:
g_m, C_pi, C_bc, r_b, r_e, beta and the junction temperature, interpolated
in log I_C between the table's currents and linearly in V_CE between its
two voltages (held at the nearer one outside them). C_bc sits on the inner
base, and the collector-substrate junction of the model card (cjcp with ps
and ms, in series with the card's R_sub and C_sub) loads each collector.
The replica is one more device of Q1's bank, at its own V_BE, with the
bank's R_b in its base. Its reference source is open at AC.

**Passives.** The spirals are the two-port of ``howtune/inductor.py`` at
the corner's temperature. A cap_cmim unit has 1.5 fF/um2 times the
corner's factor, 0.04 fF/um of edge and 55 mohm in series, as in the kit's
model. An rppd segment has 260 ohm/sq times the corner's factor over a
width 12 nm wider than drawn, 35 ohm um of contact at each end, and the
model's temperature coefficients.

**S-parameters.** The nodal equations of the whole signal path with its
pads are solved at each frequency, and S11 and S21 follow from the
impedance matrix of the two ports. The closed forms below serve the
documentation and the tests, and they show where the figures come from.
Into Q1's base,

    Z_in = Z_t + Z_Le (1 + g_m' Z_t), in parallel with j omega (1 + A) C_bc

with Z_t = 1 / (g_m' / beta + j omega (C_pi + C_ex)) and g_m' = g_m /
(1 + g_m r_e). Because C_ex returns to the outer emitter, r_e degenerates
the junction. The real part is near R_Le + g_m' L_e / C_t. For the case
that ``pytest tests/test_cascode.py -s`` holds, the previous sizing's four
devices at 4.6 mA with C_ex of 1.226 pF and L_e of 0.477 nH, that is 52 ohm
against 46 ohm from the nodal equations, where C_bc takes the rest, and the
closed form with C_bc gives 43 ohm.

**Noise.** Every resistor, including r_b and r_e at the junction
temperature, has its thermal noise, the junctions have the shot noise of
I_B and I_C, and each spiral has the correlated noise 4kT Re(Y) of its
two-port. The source is at 290 K and the load is noiseless. NF is the ratio
of all output noise to that of the source. The bleed's noise is carried too.
It adds at most 0.0003 dB to NF at the three corners (the equations with and
without it), and 0.0004 dB at 1.845 GHz in the ngspice noise breakdown of
the next section.

**IIP3.** The intercept follows from the Volterra series to third order,
solved by nonlinear currents on the same nodal equations. The collector
current, the base current and the base-emitter charge (diffusion charge and
the junction's voltage dependence) of both devices are expanded in their
junction voltage. The second-order responses at the tone spacing and at 2f
are solved with the whole network, so R_b, C_in, C_ex, L_e and the replica
terminate them as in simulation (design review, finding 8). This is the
analysis behind the closed form of "An Ultra-Linear LNA for Base Stations",
section 3-4-2 (Eq. (3-6) to (3-12)), without its simplifications. A
test checks it against the power series of a degenerated exponential, b3 =
(a3 (1 + a1 R) - 2 a2^2 R) / (1 + a1 R)^5, within 0.01 dB.

Search
------

The search variables are the core current (60% to 100% of the highest),
C_ex (0.6 to 2.5 pF), R_b (0.5 to 20 kohm), L_d (1.5 to 6 nH) and the
coupling of the output match (0.4 to 1.2). For each set:

- L_g and L_e are solved by least squares so that the input impedance is
  50 ohm at the band centre at tt.
- C_out is set so that the load, seen at Q2's collector, has the coupling
  times the tank's own loss resistance, and the shunt C tunes the collector
  at the band centre.
- Each spiral is the inductor2 of the highest series Q at 85 C among the
  widths and turns of ``[spirals]``, drawn with the inductance asked for.
- MIMs are the fewest square units of at most 20 um that come within 0.5%
  of the value, on the 10 nm grid. R_b is rppd of 1 um width, in segments
  of at most 50 um.

The score of a sizing is its least slack over the four rows at the three
corners, each slack measured from the row's limit moved in by its margin and
divided by the row's tolerance. Nelder-Mead (scipy) maximises it from the
plan's first cut (1.2 pF, 5 kohm, 4.4 nH, full current) for each Q1 device
count of 2 to 5, with a quarter of the 400 evaluations for each. Q2 takes
two thirds of Q1's devices, rounded up.

The chosen sizing
-----------------

These figures come from the printout of the command above, run again for
this guide with ``--out`` into a scratch folder. The sizing file, schematics
and symbols it wrote equal the committed ones, and its netlists differ from
those in ``build/netlist`` only in the path on their first line.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Drawn as
   * - Q1
     - 3.903 mA at tt
     - 5 npn13G2 of Nx = 10
   * - Q2
     -
     - 4 npn13G2 of Nx = 10
   * - C_in
     - 8.00 pF
     - 14 cap_cmim of 19.46 um
   * - R_b
     - 6.627 kohm
     - rppd of 1 x 25.52 um
   * - L_g
     - 6.63 nH, Q 10.9 at 85 C
     - inductor2 of 4 turns, w 12.5 um, d 203.90 um
   * - C_ex
     - 1.132 pF
     - 2 cap_cmim of 19.37 um
   * - L_e
     - 0.564 nH, Q 7.3 at 85 C
     - inductor2 of 1 turn, w 25 um, d 238.50 um
   * - L_d
     - 5.54 nH, Q 8.7 at 85 C
     - inductor2 of 4 turns, w 10 um, d 170.13 um
   * - shunt C
     - 0.631 pF
     - 2 cap_cmim of 14.45 um
   * - C_out
     - 0.616 pF
     - 2 cap_cmim of 14.28 um
   * - C_zero, R_stab
     - 10.0 pF, 10.0 ohm
     - 17 cap_cmim of 19.75 um (13 to VCC, 4 to GND), rppd of 20 x 0.5 um
   * - R_cc, C_dec
     - 30.1 ohm, 20.0 pF
     - rppd of 10 x 0.89 um, 34 cap_cmim of 19.75 um
   * - R_bleed
     - 100.0 kohm
     - 4 rppd segments of 0.5 x 48.96 um

Predicted figures over the band, with the layout allowances of ``[layout]``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - S21, lowest
     - 14 dB or more
     - 19.34 dB
     - 16.07 dB
     - 18.93 dB
   * - NF, highest
     - 2.5 dB or less
     - 1.48 dB
     - 2.23 dB
     - 0.89 dB
   * - S11, highest
     - -10 dB or less
     - -19.16 dB
     - -13.24 dB
     - -13.82 dB
   * - IIP3, lowest
     - -10 dBm or more
     - -7.12 dBm
     - -6.88 dBm
     - -8.16 dBm

Every row is met at every corner, but not every row with its margin. The
least slack is -0.053 tolerances, at NF at slow_hot (2.23 dB against the
2.2 dB that its 0.3 dB margin asks for), and IIP3 at fast_cold is at
-8.16 dBm against the -8 dBm of its margin. The allowances cost both: the
wiring resistance at Q1's base and emitter adds noise, and the capacitance
on C2 asks for a smaller L_d of lower Q. The search reports the best that it
found and writes it. After extraction NF at slow_hot is 2.36 dB, 0.14 dB
inside its limit (Figures after extraction). With the PTAT reference the
core current stays near its tt value at both extreme corners (0.992 and
0.906 of it). g_m goes with the current over the absolute temperature, and
the printout gives it as 0.831 of tt at slow_hot, where it is lowest, and
1.166 at fast_cold. At slow_hot the MIMs are 10% larger, so the gain tilts
from 18.66 dB at 1.755 GHz to 16.07 dB at 1.98 GHz.

Held against ngspice
--------------------

``tests/test_hold.py`` simulates ``build/netlist/cascode.spice`` at tt with
the kit's models and the testbench feeds described above, with the sizing
file's layout allowances added as capacitors and resistors (so that it is
the circuit that the predictions describe), and compares it with the
predictions of the sizing file. S21 and NF are compared at each of the
seven frequencies, S11 on its highest value over the band (its nulls move by
tens of dB), and IIP3 at the pair 1.84 and 1.85 GHz, from a two-tone
transient of -30 dBm tones read by ``benches/ip3.py`` over one 100 ns
period of the spacing. The figures come from a run of ``pytest
tests/test_hold.py -s`` on the present sizing, made for this guide.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Largest difference
     - Tolerance
   * - S21, 1.71 to 1.98 GHz
     - 19.34 to 20.69 dB
     - 19.12 to 20.46 dB
     - 0.23 dB
     - 1.5 dB
   * - S11, highest
     - -19.16 dB
     - -18.35 dB
     - 0.81 dB
     - 3 dB
   * - NF, 1.71 to 1.98 GHz
     - 1.29 to 1.48 dB
     - 1.32 to 1.54 dB
     - 0.06 dB
     - 0.5 dB
   * - IIP3 at 1.84/1.85 GHz
     - -6.44 dBm
     - -5.58 dBm
     - 0.86 dB
     - 3 dB

The IIP3 prediction is not calibrated and lies on the safe side. S21 is
predicted 0.2 dB high. In an ngspice operating point of the tt testbench of
an earlier sizing, each Q1 device carried 0.760 mA, against 0.782 mA in the
equations, because the DC drop across L_e lowers Q1's V_BE, which the
equations leave out. NF is predicted 0.04 to 0.06 dB low. The equations have
no noise of the VBIC model's parasitic base resistance rbp, which gave 1.0%
of the output noise (0.04 dB of NF) in an ngspice noise breakdown of that
earlier tt testbench at 1.845 GHz.

At the extreme corners the same testbenches were run by the benchmark below
(``scripts/benchmark_size.py``, not in CI), on the sizing of commit f52ee6e,
before the layout allowances and the 25 um limit of the spiral widths. It has
not been run again on the present sizing, whose figures after extraction at
all three corners are in Figures after extraction. IIP3 was simulated at tt
only.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot, predicted
     - slow_hot, ngspice
     - fast_cold, predicted
     - fast_cold, ngspice
   * - S21, lowest
     - 16.11 dB
     - 15.52 dB
     - 19.05 dB
     - 18.92 dB
   * - S11, highest
     - -13.59 dB
     - -12.48 dB
     - -14.20 dB
     - -14.51 dB
   * - NF, highest
     - 2.18 dB
     - 2.29 dB
     - 0.85 dB
     - 0.88 dB

At slow_hot ngspice left S11 2.5 dB inside its row, S21 1.5 dB and NF
0.21 dB on that sizing, before extraction.

With the real bias
~~~~~~~~~~~~~~~~~~

The RF benches of ``doc/rf.rst`` run the same rows on the top cell
``lna``, whose bias cell replaces the testbench feeds.
``scripts/hold_predictions.py`` reads the rows' values that ``signoff run
signoff/lna.toml`` leaves in ``build/signoff/lna/spec/values.csv`` and
compares them with the sizing file at each corner. Since those benches run
on the schematic of ``lna``, which has none of the layout's wiring, it reads
the sizing file's ``[schematic.*]`` predictions, which ``howtune size``
works out for the same sizing without the allowances. CI runs it after
signoff and fails when a figure at tt lies outside the tolerance of
``spec/lna.toml``; the other two corners are printed only. Its output after
the signoff run of the present design (commit 0f47c3c, whose sizing equals
the present one):

.. list-table::
   :header-rows: 1

   * - Row
     - tt, bench / predicted
     - slow_hot, bench / predicted
     - fast_cold, bench / predicted
     - Tolerance
   * - S21, lowest
     - 18.27 / 18.31 dB
     - 17.64 / 17.67 dB
     - 17.54 / 17.65 dB
     - 1.5 dB
   * - NF, highest
     - 1.43 / 1.39 dB
     - 2.16 / 2.10 dB
     - 0.86 / 0.83 dB
     - 0.5 dB
   * - S11, highest
     - -19.30 / -19.37 dB
     - -13.28 / -13.41 dB
     - -13.53 / -13.36 dB
     - 3 dB
   * - IIP3, lowest of three pairs
     - -7.01 / -7.70 dBm
     - -6.88 / -7.47 dBm
     - -7.91 / -8.63 dBm
     - 3 dB

With the real bias every prediction lies within 0.18 dB of the benches but
IIP3, which is predicted 0.6 to 0.7 dB low at every corner, on the safe
side.

Speed
-----

``scripts/benchmark_size.py`` times one ``howtune size`` call and a
brute-force ngspice grid over the same five variables, side by side in one
run. The grid takes two levels of each variable, at a quarter and three
quarters of each range, at the call's Q1 count (32 points). Each point is
matched by the same equations, netlisted by xschem, and simulated with sp
and noise over the band at the three corners and one two-tone pair at tt.
Everything runs on one thread. You run it by hand::

    build/venv/bin/python scripts/benchmark_size.py

In its run for this guide, on 8 cores with nothing else running, the two
took:

.. list-table::
   :header-rows: 1

   * - Measure
     - howtune size
     - ngspice grid
   * - time
     - 22.9 s
     - 419.1 s
   * - evaluations or points
     - 400
     - 32
   * - time of each
     - 57.3 ms
     - 13.1 s

The grid took 18.3 times as long as the call, and one point took 229 times
as long as one evaluation of the equations. The best grid point (3.53 mA,
0.86 pF, 7.95 kohm, 4.24 nH, coupling 1.0) scored -0.330 tolerances of slack
(IIP3 at tt, -8.99 dBm) against -0.187 for the call's sizing in ngspice (NF
at slow_hot, 2.29 dB) over the rows that both simulated. Note that an
evaluation covers three tone pairs at three corners, where a grid point
simulates one pair at tt.

Refusals
--------

The command prints ``howtune size:`` with the reason on stderr, returns 2
and writes nothing for a spec file that is not valid TOML or lacks a key,
an unknown key, a limits file without one of the rows, a missing
characterisation table, a garbled ``--band``, and a band outside the
characterisation. The characterisation reads its hybrid-pi from 10 MHz up,
and the equations use it up to f_T / 5 at the least current per device of
the search, which must take in twice the band's top frequency for the
intercept. It also writes nothing when L_g stays under its least Q, or when
V_B2 cannot be divided from the supply less the switch's drop. When xschem
fails on a schematic, the files already written are put back as they were.
