Sizing the cascode
==================

``howtune size cascode`` turns the specification into a sized signal path of
the LNA. It reads the sizing inputs in ``spec/lna.toml``, the rows and
corners of the specification in ``signoff/lna.limits.toml`` and the npn13G2
table of ``howtune char``, searches the sizing with the nodal equations of
the signal path, and writes four files:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``spec/cascode_sizing.toml``
     - every element with its drawn sizes and value, the feeds of the
       testbench, and the predicted figures at each corner over the band
   * - ``xschem/cascode.sch``
     - the schematic of the signal path, drawn from a jinja2 template with
       the kit's symbols
   * - ``xschem/cascode.sym``
     - its symbol, for the top schematic
   * - ``build/netlist/cascode.spice``
     - the netlist that xschem writes from the schematic

Run it from a clone with the Python environment installed::

    howtune size cascode --band 1.71e9,1.98e9 --spec spec/lna.toml

``--band`` replaces the band of the sizing inputs, and ``--out DIR`` writes
all four files into one folder instead. The command prints its progress, the
table of predicted figures at tt and at both extreme corners over the band,
and the elements it chose. It took 13.1 s in the benchmark run below, on
one thread. The sizing file, the schematic and the
symbol are committed, each with the command that made it in its header, and
a test makes them again and compares (``tests/test_size.py``).

The signal path
---------------

The cell ``cascode`` holds the signal path of the plan: C_in from RFIN, R_b
from the bias feed VB1, L_g, Q1 with C_ex from its base to its emitter, L_e,
Q2 with C_zero and R_stab at its base, L_d fed through R_cc with C_dec, and
the output match of a shunt C at Q2's collector and a series C_out to
RFOUT. Every element is a kit device: npn13G2 of Nx = 10, cap_cmim, rppd and
the kit's inductor device (the inductor2 PCell, with the model of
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
     - supply of the core, VCC_SW of the bias cell
   * - VB1
     - in
     - base feed of Q1 through R_b, from the replica's base-collector node
   * - VB2
     - in
     - base of Q2, from the V_B2 divider
   * - GND
     - inout
     - ground and substrate

The bias is not drawn yet. Until it is, the testbenches feed VB1 from an
ideal reference current into one npn13G2 of Nx = 10 whose base has the
bank's R_b (the replica of the plan, with N equal to the number of Q1
devices), and VB2 from an ideal source through 5 kohm, the Thevenin
resistance of the planned divider. These ideal sources are in the
testbenches only.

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
     - V_CE of Q1 (1.1 V) and Q2 (1.2 V), and the divider's Thevenin
       resistance at VB2
   * - ``[current]``
     - current of the bias circuits (0.2 mA) and room for mismatch (0.2 mA)
   * - ``[spread]``
     - core current at each corner against tt: 0.82 at slow_hot and 1.21 at
       fast_cold (design review, finding 6)
   * - ``[margins]``
     - how far inside each row the prediction should stay, for extraction
       and for the error of the prediction
   * - ``[tolerances]``
     - the agreement with ngspice that the tests hold: S21 1.5 dB, NF
       0.5 dB, S11 3 dB, IIP3 3 dB
   * - ``[fixed]``
     - C_in, C_zero, R_stab, R_cc and C_dec, which the search does not trade
   * - ``[spirals]``
     - trace widths and turns to choose from, and the least Q of L_g at 85 C
   * - ``[search]``
     - ranges of the search variables and its count of evaluations

The corners are those of the specification. Each takes its supply and
temperature from the limits file, the characterisation's corner of its HBT
library (typ, slow for wcs, fast for bcs), and the factors of the kit's
corner libraries on the MIM area capacitance (0.9 at bcs, 1.1 at wcs) and
on the rppd sheet resistance (234, 260 and 286 ohm/sq).

The highest core current at tt is the supply row less the bias and the room
for mismatch, divided by the largest spread: (6 - 0.2 - 0.2) mA / 1.21 =
4.628 mA. The least Q of L_g is 9 at 85 C, not the plan's 12, which no
inductor2 of 5 to 6 nH reaches under GFil.i (``doc/spirals.rst``).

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
the junction. The real part is near R_Le + g_m' L_e / C_t. For four
devices at 4.6 mA with the chosen C_ex and L_e that is 52 ohm against
46 ohm from the nodal equations, where C_bc takes the rest, and the closed
form with C_bc gives 43 ohm (``pytest tests/test_cascode.py -s``).

**Noise.** Every resistor, including r_b and r_e at the junction
temperature, has its thermal noise, the junctions have the shot noise of
I_B and I_C, and each spiral has the correlated noise 4kT Re(Y) of its
two-port. The source is at 290 K and the load is noiseless. NF is the ratio
of all output noise to that of the source.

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

These figures come from the committed ``spec/cascode_sizing.toml``, made by
the command above.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Drawn as
   * - Q1
     - 4.621 mA at tt
     - 4 npn13G2 of Nx = 10
   * - Q2
     -
     - 3 npn13G2 of Nx = 10
   * - C_in
     - 8.00 pF
     - 14 cap_cmim of 19.46 um
   * - R_b
     - 3.433 kohm
     - rppd of 1 x 13.09 um
   * - L_g
     - 6.44 nH, Q 10.8 at 85 C
     - inductor2 of 4 turns, w 12.5 um, d 198.68 um
   * - C_ex
     - 1.226 pF
     - 3 cap_cmim of 16.45 um
   * - L_e
     - 0.477 nH, Q 8.0 at 85 C
     - inductor2 of 1 turn, w 30 um, d 212.74 um
   * - L_d
     - 5.07 nH, Q 8.5 at 85 C
     - inductor2 of 4 turns, w 10 um, d 156.86 um
   * - shunt C
     - 0.888 pF
     - 2 cap_cmim of 17.15 um
   * - C_out
     - 0.683 pF
     - 2 cap_cmim of 15.04 um
   * - C_zero, R_stab
     - 10.0 pF, 10.0 ohm
     - 17 cap_cmim of 19.75 um, rppd of 20 x 0.5 um
   * - R_cc, C_dec
     - 30.1 ohm, 20.0 pF
     - rppd of 10 x 0.89 um, 34 cap_cmim of 19.75 um

Predicted figures over the band, before extraction:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - S21, lowest
     - 14 dB or more
     - 20.24 dB
     - 15.95 dB
     - 20.82 dB
   * - NF, highest
     - 2.5 dB or less
     - 1.46 dB
     - 2.25 dB
     - 0.86 dB
   * - S11, highest
     - -10 dB or less
     - -19.73 dB
     - -11.83 dB
     - -11.72 dB
   * - IIP3, lowest
     - -10 dBm or more
     - -6.39 dBm
     - -7.21 dBm
     - -4.42 dBm

Every row is met at every corner, but the margins are not all kept. S11 at
fast_cold and at slow_hot sits about 0.2 dB short of its 2 dB margin, and NF
at slow_hot is 0.05 dB short of its 0.3 dB margin. Both follow from the
current spread of the reference: g_m and with it the real part of the input
impedance move by about 1.6 times from slow_hot to fast_cold. At slow_hot
the MIMs are 10% larger, so the gain tilts from 18.5 dB at 1.71 GHz to
16.0 dB at 1.98 GHz.

Held against ngspice
--------------------

``tests/test_hold.py`` simulates ``build/netlist/cascode.spice`` at tt with
the kit's models and the testbench feeds described above, and compares it
with the predictions of the sizing file. S21 and NF are compared at each of
the seven frequencies, S11 on its highest value over the band (its nulls
move by tens of dB), and IIP3 at the pair 1.84 and 1.85 GHz, from a
two-tone transient of -30 dBm tones read by ``benches/ip3.py`` over one
100 ns period of the spacing. The figures come from ``pytest
tests/test_hold.py -s``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Largest difference
     - Tolerance
   * - S21, 1.71 to 1.98 GHz
     - 20.24 to 21.47 dB
     - 20.08 to 21.30 dB
     - 0.17 dB
     - 1.5 dB
   * - S11, highest
     - -19.73 dB
     - -18.96 dB
     - 0.77 dB
     - 3 dB
   * - NF, 1.71 to 1.98 GHz
     - 1.29 to 1.46 dB
     - 1.32 to 1.51 dB
     - 0.06 dB
     - 0.5 dB
   * - IIP3 at 1.84/1.85 GHz
     - -5.73 dBm
     - -4.82 dBm
     - 0.91 dB
     - 3 dB

The IIP3 prediction is not calibrated. Both sides of the pair are
predicted lower than simulated, at -2.82 and -5.73 dBm against -2.61 and
-4.82 dBm, so the prediction is on the safe side. S21 is predicted
0.17 dB high. In the testbench each Q1 device carries 0.893 mA against
0.925 mA in the replica, because the DC drop across L_e lowers Q1's V_BE,
which the equations leave out. NF is predicted up to 0.06 dB low. The
equations have no noise of the VBIC model's parasitic base resistance
rbp, which gave about 3% of the output noise in an ngspice breakdown at
1.845 GHz.

At the extreme corners the same testbenches were run once by the
benchmark below (``scripts/benchmark_size.py``, not in CI). IIP3 was not
simulated there.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot, predicted
     - slow_hot, ngspice
     - fast_cold, predicted
     - fast_cold, ngspice
   * - S21, lowest
     - 15.95 dB
     - 15.44 dB
     - 20.82 dB
     - 20.72 dB
   * - S11, highest
     - -11.83 dB
     - -11.02 dB
     - -11.72 dB
     - -12.05 dB
   * - NF, highest
     - 2.25 dB
     - 2.35 dB
     - 0.86 dB
     - 0.89 dB

At slow_hot ngspice leaves S11 1.0 dB inside its row and S21 1.4 dB, before
extraction.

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

In the run of that command on 8 cores, with nothing else running:

.. list-table::
   :header-rows: 1

   * - Measure
     - howtune size
     - ngspice grid
   * - time
     - 13.1 s
     - 228.7 s
   * - evaluations or points
     - 400
     - 32
   * - time of each
     - 32.8 ms
     - 7.15 s

The grid took 17.4 times as long as the call, and one point took 218 times
as long as one evaluation of the equations. The two-tone transient is
7.0 s of each point. The best grid point (3.24 mA, 0.86 pF, 7.95 kohm,
4.24 nH, coupling 0.6) left S11 at slow_hot at -10.27 dB in ngspice against
-11.02 dB for the call's sizing, and scored -0.575 tolerances of slack
against the call's -0.327 over the rows that both simulated. Note that an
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
intercept. It also writes nothing when L_g stays under its least Q. When
xschem fails on the schematic, the files already written are put back as
they were.
