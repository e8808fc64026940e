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
       testbenches, the sizes of the bias cell, the V_CE of both HBTs at
       every supply and temperature end of each corner (``[vce.*]``), and
       the predicted figures at each corner over the band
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
table of predicted rows at tt and at both extreme corners over the band, each
figure at every frequency, the V_CE table (Operating point and V_CE), the
device counts, g_m against tt at each corner with the corner where it is
lowest, the elements it chose, and the sizes of the bias cell. The call took
50.1 s on one thread in its run for this guide, on a machine shared with
other work (the earlier sizing, whose evaluations had no V_CE, took 22.9 s in
the benchmark run of Speed). The sizing file, the schematics and the symbols
are committed, each with the command that made it in its header, and a test
makes them again and compares (``tests/test_size.py``).

The signal path
---------------

The cell ``cascode`` holds the signal path of the plan: C_in from RFIN, R_b
from the bias feed VB1, L_g, Q1 with C_ex from its base to its emitter, L_e,
the bleed R_bleed from the node between Q1 and Q2 to GND, Q2 with R_stab from
its base VB2 to a node Z, L_d, and the output match of a shunt C at Q2's
collector and a series C_out to RFOUT.

Q2's collector is fed from VCC through QD, R_cc and L_d. QD is as many
diode-connected npn13G2 of Nx = 10 as Q2 has devices (collector and base on
VCC, emitter on a node VQ), R_cc runs from VQ to VD, the supply end of L_d,
and C_dec decouples VD to GND. QD carries the core current at Q2's current
density, so its drop tracks Q2's V_BE, and Q2's V_CE is set by the V_B2
divider and the supply (Operating point and V_CE).

C_zero's units return from Z to VCC and to GND. ``to_supply`` of them (10 of
17) go to VCC, in the ratio of the V_B2 divider (0.6151), so that the divider
is compensated and V_B2 follows the supply as it ramps, and the rest go to
GND. The nodal equations take the supply as AC ground, so there R_stab runs
from B2 to Z, C_zero from Z to ground and QD is a diode from VQ to ground,
which is the same network. Every element is a kit device: npn13G2 of Nx = 10,
cap_cmim, rppd and the kit's inductor device (the inductor2 PCell, with the
model of ``doc/spirals.rst``). Each HBT, MIM unit and rppd segment is an
instance of its own, with no ``m=``.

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
     - supply of the core through QD, VSW of the bias cell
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
of Q1 devices, and VB2 from an ideal source of the divider's open-circuit
V_B2 at tt through 5 kohm, the Thevenin resistance of the divider. These
feeds are the ``[testbench]`` table of the sizing file (0.775 mA, and 1.473 V,
which is 0.5925 of 2.5 V less the switch's 14 mV, for the present sizing).
They are in the testbenches only and are never drawn. The drawn bias cell is
in the ``[bias]`` and ``[bias.*]`` tables.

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
     - V_CE of Q1 at tt (0.72 V), which sets the V_B2 divider, and the
       divider's Thevenin resistance at VB2 (5 kohm). Q2's V_CE is not an
       input: it follows from the divider.
   * - ``[tone]``
     - the wake bench's tone (1.845 GHz, -30 dBm), at which the sizing takes
       the collector swing for the row vce_wake, and the least V_CE of Q2 at
       the crest of two such tones (0.15 V, the row vce_least)
   * - ``[current]``
     - supply current of the bias cell where the total is highest (0.432 mA,
       from the dc bench)
   * - ``[mismatch]``
     - what the sizing needs to predict the supply current's sigma over
       mismatch (Supply current over mismatch, below): the kit's area sigma
       of each npn13G2 instance (0.1), Q1's emitter and base resistance that
       degenerates the replica's error (1.3 ohm), the rest of the relative
       sigma from the bias study (0.028), and the number of sigmas (3)
   * - ``[spread]``
     - core current at each corner against tt, 1.041 at slow_hot and 0.876 at
       fast_cold, and ``highest`` (1.322), the largest over every corner at
       both supply ends and both temperature ends, which is fast_cold at
       2.625 V and 85 C. The reference is a PTAT cell (``doc/bias.rst``,
       How the sizing takes the bias).
   * - ``[margins]``
     - how far inside each row the prediction should stay, for extraction
       and for the error of the prediction (0.4 dB for NF, which the
       extraction of this sizing shows to be needed; 0.1 V for vce_wake,
       0.05 mA for icc_mc_ends)
   * - ``[tolerances]``
     - the agreement with ngspice that the tests hold: S21 1.5 dB, NF
       0.5 dB, S11 3 dB, IIP3 3 dB; and 0.05 V for vce_wake, the unit in
       which the search counts the slack of both V_CE rows, and 0.1 mA for
       icc_mc_ends
   * - ``[fixed]``
     - C_in, C_zero, R_stab, R_cc, C_dec and R_bleed (100 kohm), which the
       search does not trade
   * - ``[bias]``
     - the bias cell's mirror ratios M1 : M0 = k = 2 and P1 : P0 = p = 6, the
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
on the rppd sheet resistance (234, 260 and 286 ohm/sq). The V_CE figures
also take each corner at the supply and temperature ends of the limits
file's row vce (Operating point and V_CE).

The highest core current at tt is the supply row less the bias cell's
current, divided by the largest of the corner spreads and ``highest``:
(6 - 0.432) mA / 1.322 = 4.212 mA. Over mismatch the sizing holds a tighter
bound, below. The bias current and the spreads are the dc bench's figures on
the sizing before the present one (``signoff sim signoff/lna.toml dc
--schematic`` of 2026-12-23): I_C1 at each corner and end against tt, and the
bias cell's current at fast_cold, 2.625 V and 85 C. With the spreads that
came before them (0.992, 0.906 and 1.34), the sizing's core current at
fast_cold, -40 C was 5.3% above the bench's, outside the 5% that
``tests/test_operating_point.py`` holds. On the present sizing
``signoff sim studies/mismatch.toml dc --schematic`` of 2026-12-23 gives
5.092 mA of supply current at fast_cold, 2.625 V and 85 C (row icc), against
the 5.165 mA that the sizing predicts there. The least Q of L_g is 9 at 85 C, not the
plan's 12, which no inductor2 of 5 to 6 nH reaches under GFil.i
(``doc/spirals.rst``). The trace widths end at 25 um, because the corners of
a 30 um trace break the kit's slit rule for TopMetal2 (Slt.c.TM2).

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
voltages (0.6, 0.8 and 1.2 V; held at the nearest one outside them). The
table holds -40, 27 and 85 C at every corner. Each device is taken at the
core current and V_CE of the operating point of its corner (Operating point
and V_CE). C_bc sits on the inner base, and the collector-substrate junction
of the model card (cjcp with ps and ms, in series with the card's R_sub and
C_sub) loads each collector at the collector's DC voltage. The replica is
one more device of Q1's bank, at its own V_BE, with the bank's R_b in its
base. Its reference source is open at AC. QD is a bank of Q2's size at its
own V_BE, a diode from VQ to AC ground.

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
I_B and I_C (QD's too), and each spiral has the correlated noise 4kT Re(Y)
of its two-port. The source is at 290 K and the load is noiseless. NF is the
ratio of all output noise to that of the source. The bleed's noise is
carried too. It adds at most 0.0002 dB to NF of the present sizing at the
three corners (the equations with and without it), and added 0.0004 dB at
1.845 GHz in the ngspice noise breakdown of an earlier tt testbench (Held
against ngspice).

**IIP3.** The intercept follows from the Volterra series to third order,
solved by nonlinear currents on the same nodal equations. The collector
current, the base current and the base-emitter charge (diffusion charge and
the junction's voltage dependence) of Q1 and Q2 are expanded in their
junction voltage; QD enters linearly. The second-order responses at the tone
spacing and at 2f are solved with the whole network, so R_b, C_in, C_ex, L_e
and the replica terminate them as in simulation (design review, finding 8).
This is the analysis behind the closed form of "An Ultra-Linear LNA for Base
Stations", section 3-4-2 (Eq. (3-6) to (3-12)), without its
simplifications. A test checks it against the power series of a degenerated
exponential, b3 = (a3 (1 + a1 R) - 2 a2^2 R) / (1 + a1 R)^5, within 0.01 dB.

**Collector swing.** With the 50 ohm source and load and the pads, the same
nodal equations give the amplitude of Q1's and Q2's V_CE for a tone of the
``[tone]`` table's power (Operating point and V_CE).

Search
------

The search variables are the core current (60% to 100% of the highest),
C_ex (0.6 to 2.5 pF), R_b (0.5 to 5 kohm), L_d (1.5 to 6 nH) and the
coupling of the output match (0.2 to 1.2). R_b stays at the plan's limit of
5 kohm or less because Q1's base network charges through it on wake-up: at
10 kohm the core current at slow_hot, 2.375 V, -40 C was still 11% over its
final value 1 us after EN rose (the comment of ``[search]`` in
``spec/lna.toml``). For each set:

- L_g and L_e are solved by least squares so that the input impedance is
  50 ohm at the band centre at tt.
- C_out is set so that the load, seen at Q2's collector, has the coupling
  times the tank's own loss resistance, and the shunt C tunes the collector
  at the band centre. Under a coupling of 1 the load takes more of the
  collector current than the tank's loss, which lowers Q2's swing for some
  of S21.
- Each spiral is the inductor2 of the highest series Q at 85 C among the
  widths and turns of ``[spirals]``, drawn with the inductance asked for.
- MIMs are the fewest square units of at most 20 um that come within 0.5%
  of the value, on the 10 nm grid. R_b is rppd of 1 um width, in segments
  of at most 50 um.
- The V_B2 divider is set at tt for Q1's V_CE of 0.72 V, and the operating
  point and collector swing are worked out at every end of each corner.

The score of a sizing is its least slack over the rows below, each at the
corners that it names, each slack measured from the row's limit moved in by
its margin and divided by the row's tolerance. A row past its limit itself ranks below
every row that only misses its margin: its slack is taken further down by the
largest margin of any row in that row's own tolerances (2, vce_wake's). Before
that rule the search traded Q2's V_CE under two tones, which has no margin,
for the margin of NF: with the refreshed spreads its best design missed row
vce_least by 0.010 V at fast_cold while its least slack, -0.504 at nf_low,
looked better than any design that met every row.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure at a corner
     - Bound with margin
     - Tolerance
   * - s21, nf, s11, iip3
     - the specification's rows over the band (IIP3 at three tone pairs)
     - limit moved in by the row's margin
     - that of ``[tolerances]``
   * - vce_wake
     - the highest V_CE of Q1 or Q2 with the tone, at half and at full core
       current as on the wake-up, over the corner's ends
     - 1.5 V less 0.1 V, 1.4 V or less
     - 0.05 V
   * - vce_two_tone
     - Q2's V_CE at the crest of two -30 dBm tones, the highest over the
       corner's ends
     - 1.5 V less 0.1 V, 1.4 V or less
     - 0.05 V
   * - vce_least
     - Q2's V_CE at the crest of two -30 dBm tones, the least over the
       corner's ends
     - 0.15 V or more, no margin
     - 0.05 V
   * - icc_mc_ends, at fast_cold only
     - the supply current at fast_cold, 2.625 V and 85 C plus three sigma of
       its spread over mismatch
     - 6 mA less 0.05 mA
     - 0.1 mA
   * - s21_low and nf_low at slow_hot, iip3_low at fast_cold
     - S21, NF and IIP3 at the core current less three sigma
     - the rows' own limits moved in by their margins
     - the rows' own tolerances

vce_two_tone holds Q2 under the V_CE limit on the crests of the ip3 bench's
two tones, which reach twice the swing of one tone, and signoff's row
vce_two_tone measures the same on the bench. vce_least keeps Q2 off
saturation on the troughs. In three sizings before vce_least, the ip3 bench's
IIP3 at fast_cold was -7.9 dBm with Q1's V_CE at 0.66 V, but fell to
-11.0 dBm in one and -14.4 dBm in the other of the two with 0.78 and 0.72 V,
where Q2 sat at 0.05 V or less on the crests. The two bounds leave Q2 a
window whose width, less the spread of V_CE2 over the ends, is four swings
of one tone. Q1's V_CE of 0.72 V puts V_CE2 near the window's middle, and the
search keeps the swing inside it with the output match's coupling.

Supply current over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row icc_mc_ends asks for at most 6 mA in each of 30 mismatch samples at
fast_cold, 2.625 V and 85 C, where the supply current is highest. The
sizing predicts the relative sigma of the supply current from the bias
study of ``doc/bias.rst`` (Supply current over mismatch there) with
``bias.mismatch_sigma``:

    sigma^2 = sigma_ptat^2 + sigma_replica^2 + sigma_other^2

    sigma_ptat = sigma_a sqrt(1/m + 1/(8 m)) / ln 8

    sigma_replica = sigma_a sqrt(1/r + 1/N_Q1) d I_C1 / I_CC,
    d = n V_T / (n V_T + I_C1 (R_b / beta + R_e))

with sigma_a the kit's 10% area sigma of each npn13G2 instance, m the QA
devices of the PTAT cell (each against eight Q8), r the replica devices, N_Q1
Q1's devices (the kit's area error is one draw for each device, whatever its
Nx), and d the share of a V_BE error that reaches Q1's current
through R_b over beta and Q1's own emitter and base resistance R_e (1.3 ohm,
fitted to the replica's share in the study). sigma_other (2.8%) is what the
full run at tt holds beyond the PTAT pair and the replica. The sizing takes
the sigma at tt, where the study was made, and keeps

    I_CC(fast_cold, 2.625 V, 85 C) (1 + 3 sigma) <= 6 mA - 0.05 mA

and checks S21 and NF at slow_hot and IIP3 at fast_cold at the core current
times (1 - 3 sigma), rows s21_low, nf_low and iip3_low. ``tests/test_bias.py``
holds ``bias.mismatch_sigma`` against hand values, and
``tests/test_mismatch_study.py`` holds the predicted sigma against the
300-sample run at tt of ``tests/fixtures/icc_mc_tt_300.csv`` within 20%.

Nelder-Mead (scipy) maximises the score from the plan's first cut (1.2 pF,
5 kohm, 4.4 nH, full current) for each Q1 device count of 2 to 5, with a
quarter of the 500 evaluations for each. Q2 takes two thirds of Q1's
devices, rounded up, and QD as many as Q2.

The chosen sizing
-----------------

These figures come from the printout of the command above, run on
2026-12-23 in the project's working tree with ``--out`` into a scratch
folder. The sizing file that it wrote equals the committed one. The
search's best least slack was -2.995 tolerances with 2 Q1 devices and
-2.697 with 3, each missing a row outright, -0.674 with 4 and -0.571 with 5.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Drawn as
   * - Q1
     - 3.584 mA at tt
     - 5 npn13G2 of Nx = 10
   * - Q2
     -
     - 4 npn13G2 of Nx = 10
   * - QD
     -
     - 4 npn13G2 of Nx = 10, diode-connected
   * - C_in
     - 7.996 pF
     - 14 cap_cmim of 19.46 um
   * - R_b
     - 5.000 kohm
     - rppd of 1 x 19.19 um
   * - L_g
     - 6.386 nH, Q 10.76 at 85 C
     - inductor2 of 4 turns, w 12.5 um, d 197.12 um
   * - C_ex
     - 1.199 pF
     - 2 cap_cmim of 19.94 um
   * - L_e
     - 0.636 nH, Q 7.56 at 85 C
     - inductor2 of 1 turn, w 25 um, d 263.64 um
   * - L_d
     - 6.001 nH, Q 10.54 at 85 C
     - inductor2 of 4 turns, w 12.5 um, d 186.28 um
   * - shunt C
     - 0.221 pF
     - 1 cap_cmim of 12.08 um
   * - C_out
     - 1.326 pF
     - 3 cap_cmim of 17.11 um
   * - C_zero, R_stab
     - 10.0 pF, 10.0 ohm
     - 17 cap_cmim of 19.75 um (10 to VCC, 7 to GND), rppd of 20 x 0.5 um
   * - R_cc, C_dec
     - 30.1 ohm, 20.0 pF
     - rppd of 10 x 0.89 um, 34 cap_cmim of 19.75 um
   * - R_bleed
     - 100.0 kohm
     - 4 rppd segments of 0.5 x 48.96 um

The V_B2 divider of the bias cell is 8129 over 12991 ohm, a ratio of 0.6151
(``doc/bias.rst``). Predicted figures over the band, with the layout
allowances of ``[layout]`` (the printout calls them before extraction):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - S21, lowest
     - 14 dB or more
     - 17.82 dB
     - 15.72 dB
     - 19.87 dB
   * - NF, highest
     - 2.5 dB or less
     - 1.54 dB
     - 2.30 dB
     - 0.93 dB
   * - S11, highest
     - -10 dB or less
     - -20.01 dB
     - -14.07 dB
     - -14.47 dB
   * - IIP3, lowest
     - -10 dBm or more
     - -6.53 dBm
     - -6.02 dBm
     - -8.01 dBm
   * - vce_wake, highest V_CE with the tone
     - 1.5 V or less
     - 1.07 V
     - 1.05 V
     - 1.10 V
   * - vce_two_tone, Q2 under two tones, highest
     - 1.5 V or less
     - 1.24 V
     - 1.20 V
     - 1.29 V
   * - vce_least, Q2 under two tones, least
     - 0.15 V or more
     - 0.51 V
     - 0.57 V
     - 0.44 V
   * - icc_mc_ends, nominal plus three sigma
     - 6 mA or less
     -
     -
     - 5.99 mA
   * - s21_low, at the core current less three sigma
     - 14 dB or more
     -
     - 14.83 dB
     -
   * - nf_low, at the core current less three sigma
     - 2.5 dB or less
     -
     - 2.39 dB
     -
   * - iip3_low, at the core current less three sigma
     - -10 dBm or more
     -
     -
     - -9.69 dBm

The printout's mismatch line reads: sigma 5.28% predicted, nominal 5.170 mA
where highest, 5.989 mA at 3 sigma. Every row is met at every corner, but
not every row with its margin, and the printout says which:

::

    meets nf at slow_hot only inside its margin: 2.302 dB, 0.198 dB from the limit of 2.5 dB, where the margin is 0.4 dB
    meets iip3 at fast_cold only inside its margin: -8.008 dBm, 1.992 dBm from the limit of -10 dBm, where the margin is 2 dBm
    meets icc_mc_ends at fast_cold only inside its margin: 5.989 mA, 0.011 mA from the limit of 6 mA, where the margin is 0.05 mA
    meets s21_low at slow_hot only inside its margin: 14.832 dB, 0.832 dB from the limit of 14 dB, where the margin is 1.5 dB
    meets nf_low at slow_hot only inside its margin: 2.385 dB, 0.115 dB from the limit of 2.5 dB, where the margin is 0.4 dB
    meets iip3_low at fast_cold only inside its margin: -9.689 dBm, 0.311 dBm from the limit of -10 dBm, where the margin is 2 dBm

The least slack is -0.571 tolerances, at nf_low at slow_hot. NF keeps
0.4 dB of margin in ``[margins]``, so the search spends the supply current's
margin on it: the supply current with mismatch reaches 5.989 mA at three
sigma, 0.011 mA from the row, and IIP3 at fast_cold at the core current less
three sigma keeps 0.31 dB. The predictions at less three sigma take the
whole of the spread as a fall of the core current, which is how the PTAT
cell and the replica move it. The output match's coupling is 0.246: the load
takes about four times the tank's loss conductance at Q2's collector, and
L_d is at the search's 6 nH. The highest V_CE under two tones is 1.29 V at
fast_cold, the highest with one tone 1.10 V there, and Q2's least V_CE under
two tones is 0.44 V at fast_cold, 2.375 V and -40 C. g_m goes with the
current over the absolute temperature, and the printout gives it as 0.872 of
tt at slow_hot, where it is lowest, and 1.128 at fast_cold.

A row out of reach
~~~~~~~~~~~~~~~~~~

When the best design that the search finds misses a row's limit itself,
``howtune size`` names each such row in its own units, writes nothing into
the project and returns 1. With ``--out`` it writes the best design there
and still returns 1. A row met only inside its margin is named too, and the
command returns 0. With row icc_mc_ends tightened to 5 mA in a copy of the
project, the command printed, on 2026-12-23 (its band tables and sizes left
out)::

    supply current over mismatch: sigma 5.47% predicted, nominal 4.325 mA where highest, 5.035 mA at 3 sigma; rows s21_low, nf_low, iip3_low at the core current less 3 sigma
    least slack -2.846 tolerances, at icc_mc_ends at fast_cold, after 400 evaluations
    ...
    misses icc_mc_ends at fast_cold: 5.035 mA against <= 5 mA, 0.035 mA past the limit
    misses nf_low at slow_hot: 2.527 dB against <= 2.5 dB, 0.027 dB past the limit
    misses iip3_low at fast_cold: -10.480 dBm against >= -10 dBm, 0.480 dBm past the limit
    meets s21 at slow_hot only inside its margin: 14.970 dB, 0.970 dB from the limit of 14 dB, where the margin is 1.5 dB
    meets nf at slow_hot only inside its margin: 2.416 dB, 0.084 dB from the limit of 2.5 dB, where the margin is 0.3 dB
    meets iip3 at fast_cold only inside its margin: -8.794 dBm, 1.206 dBm from the limit of -10 dBm, where the margin is 2 dBm
    meets s21_low at slow_hot only inside its margin: 14.026 dB, 0.026 dB from the limit of 14 dB, where the margin is 1.5 dB
    howtune size: the best design misses 3 rows (icc_mc_ends at fast_cold, nf_low at slow_hot, iip3_low at fast_cold); nothing was written

and returned 1, and the copy's sizing file, schematics and netlists were as
before. ``tests/test_size.py`` tightens the row just past and just inside
the committed design's figure (exit 1 with the row named and the project's
files unchanged, and exit 0).

Operating point and V_CE
------------------------

Q2's V_CE is not an input. The V_B2 divider's ratio a is set at tt so that
Q1's V_CE is ``vce_q1`` (0.72 V) under Q2's base current through the
divider's Thevenin resistance R_th. At each corner and end, with I the core
current, V_SW the supply less the switch's drop, R_Ld the DC resistance of
L_d and V_D the drop of QD,

    V_B2 = a V_SW - I_B2 R_th, V_CE1 = V_B2 - V_BE2

    V_CE2 = V_SW - V_D - I (R_cc + R_Ld) - V_B2 + V_BE2

QD runs at Q2's current density, so V_BE2 - V_D stays within a millivolt and
V_CE2 is nearly (1 - a) V_SW, less the drop across R_cc and L_d and plus
Q2's base current through R_th: 0.860 V at tt in the printout of The chosen
sizing. Q1's V_CE takes what V_BE2 leaves
of V_B2, so it falls at -40 C, where V_BE2 rises, and at the low supply.

**Ends.** Each corner is taken at itself and at every combination of the
supply and temperature ends of the limits file's row vce (2.375 and
2.625 V, -40 and 85 C) that is not the corner itself, 13 points in all. The
corner's HBT library and its MIM and rppd factors stay. The core current at
an end follows the corner's own by the PTAT law: T over the body of R_ptat
with rppd's temperature coefficient, and I_C1's division by
1 + (N + 1) / beta, with the bias cell's replica ratio N = 25
(``bias.temperature_spread``). On the present sizing it runs from 2.60 mA
(slow_hot, -40 C) to 4.65 mA (fast_cold, 85 C), as ``Sizer.ends`` gives it
in a run made for this guide on 2026-12-23, and the supply does not move it
in the model.

**Swing.** The collector swing is the amplitude of V_CE for one -30 dBm
tone (Collector swing in Equations). At each end:

- V_CE1 and V_CE2 are the DC values at the full core current.
- swing is Q2's at 1.845 GHz.
- 2-tone is Q2's V_CE less twice its largest swing at 1.845 GHz and at the
  band's ends and centre, the trough of two -30 dBm tones as the ip3 bench
  drives them. Its least over the ends is the corner's vce_least.
- crest is Q2's V_CE plus the same twice the largest swing. Its highest over
  the ends is the corner's vce_two_tone.
- peak is the higher of Q1's and Q2's V_CE, each with its swing at
  1.845 GHz, at half and at full core current, since the wake-up passes
  through every current up to the final one. Its highest over the ends is
  the corner's vce_wake.

The table of the present sizing, in V, from the printout of The chosen
sizing:

.. list-table::
   :header-rows: 1

   * - End
     - V_CE1
     - V_CE2
     - swing
     - 2-tone
     - crest
     - peak
   * - tt
     - 0.720
     - 0.860
     - 0.136
     - 0.563
     - 1.157
     - 0.997
   * - tt, 2.375 V, -40 C
     - 0.599
     - 0.826
     - 0.148
     - 0.506
     - 1.147
     - 0.974
   * - tt, 2.375 V, 85 C
     - 0.681
     - 0.804
     - 0.128
     - 0.524
     - 1.083
     - 0.938
   * - tt, 2.625 V, -40 C
     - 0.753
     - 0.922
     - 0.148
     - 0.602
     - 1.243
     - 1.070
   * - tt, 2.625 V, 85 C
     - 0.835
     - 0.900
     - 0.128
     - 0.620
     - 1.179
     - 1.034
   * - slow_hot
     - 0.654
     - 0.833
     - 0.101
     - 0.606
     - 1.059
     - 0.933
   * - slow_hot, 2.375 V, -40 C
     - 0.589
     - 0.835
     - 0.118
     - 0.570
     - 1.100
     - 0.953
   * - slow_hot, 2.625 V, -40 C
     - 0.743
     - 0.931
     - 0.118
     - 0.666
     - 1.196
     - 1.049
   * - slow_hot, 2.625 V, 85 C
     - 0.808
     - 0.928
     - 0.101
     - 0.702
     - 1.155
     - 1.029
   * - fast_cold
     - 0.759
     - 0.916
     - 0.183
     - 0.537
     - 1.295
     - 1.099
   * - fast_cold, 2.375 V, -40 C
     - 0.605
     - 0.820
     - 0.183
     - 0.441
     - 1.199
     - 1.003
   * - fast_cold, 2.375 V, 85 C
     - 0.699
     - 0.783
     - 0.160
     - 0.448
     - 1.119
     - 0.952
   * - fast_cold, 2.625 V, 85 C
     - 0.853
     - 0.879
     - 0.160
     - 0.544
     - 1.215
     - 1.048

The sizing file holds these columns as the ``[vce.CORNER]`` tables (ends,
vce1, vce2, swing, least, crest and peak), and the corner's figures as
``vce_peak_v``, ``vce_least_v`` and ``vce_two_tone_v`` in
``[prediction.CORNER]``.

``tests/test_operating_point.py`` holds the DC model. It checks that the
divider puts Q1 at 0.72 V at tt with the sizing file's ratio, V_CE2 against
the hand calculation above within 2 mV at the three corners, and the PTAT
spread against a hand value. It then runs the dc testbench (``benches/dc.sp``
on the top cell ``lna``, with its bias cell) at all 13 points and holds V_CE
within 40 mV and the core current within 5%. In its run for this guide on
the present sizing (2026-12-23) V_CE differed by 9 mV at most (Q1 at
slow_hot, 2.625 V, 85 C: 0.808 V against 0.799 V) and the core current by
4.3% at most (slow_hot, 2.375 V, -40 C: 2.603 mA against 2.496 mA). The
model's current is 1.6 to 4.3% high at every -40 C point.

``tests/test_safe_bench.py`` runs the safe bench (``benches/safe.sp``) on
``lna`` at tt and holds its safe input level, within 1.5 dB, against the
level by hand at which the swing at -30 dBm, growing as the square root of
the power, would take Q2 from its DC V_CE to 1.5 V. In its run for this
guide on the present sizing (2026-12-23) the bench's swing at 1.845 GHz was
0.128 V on a V_CE2 of 0.862 V, against 0.136 V on 0.860 V predicted, and its
safe level there was -15.67 dBm against -16.07 dBm by hand. No test holds
the sizing's swing or its vce_wake figure against a bench. Row vce_two_tone
holds the bench's V_CE under two tones, which the sizing's crest predicts
(Held against ngspice, With the real bias).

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
tests/test_hold.py -s`` on the present sizing, made for this guide on
2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Largest difference
     - Tolerance
   * - S21, 1.71 to 1.98 GHz
     - 17.82 to 18.99 dB
     - 17.55 to 18.74 dB
     - 0.27 dB
     - 1.5 dB
   * - S11, highest
     - -20.01 dB
     - -18.93 dB
     - 1.07 dB
     - 3 dB
   * - NF, 1.71 to 1.98 GHz
     - 1.33 to 1.54 dB
     - 1.38 to 1.61 dB
     - 0.07 dB
     - 0.5 dB
   * - IIP3 at 1.84/1.85 GHz
     - -6.01 dBm
     - -5.48 dBm
     - 0.54 dB
     - 3 dB

The IIP3 prediction is not calibrated and lies on the safe side. S21 is
predicted 0.25 to 0.27 dB high. In an ngspice operating point of the tt
testbench of an earlier sizing, each Q1 device carried 0.760 mA, against
0.782 mA in the equations, because the DC drop across L_e lowers Q1's V_BE,
which the equations leave out; that has not been run again on the present
sizing. NF is predicted 0.05 to 0.07 dB low. The equations have no noise of
the VBIC model's parasitic base resistance rbp, which gave 1.0% of the
output noise (0.04 dB of NF) in an ngspice noise breakdown of that earlier
tt testbench at 1.845 GHz.

At the extreme corners the same testbenches were run by the benchmark below
(``scripts/benchmark_size.py``, not in CI), on the sizing of commit f52ee6e,
before the layout allowances, the 25 um limit of the spiral widths and QD.
It has not been run again on the present sizing. The figures after
extraction at all three corners in Figures after extraction are of an
earlier sizing too. IIP3 was simulated at tt only.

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
the signoff run of 2026-12-23 on the present sizing:

.. list-table::
   :header-rows: 1

   * - Row
     - tt, bench / predicted
     - slow_hot, bench / predicted
     - fast_cold, bench / predicted
     - Tolerance
   * - S21, lowest
     - 18.09 / 18.19 dB
     - 16.03 / 16.17 dB
     - 19.79 / 19.88 dB
     - 1.5 dB
   * - NF, highest
     - 1.49 / 1.44 dB
     - 2.24 / 2.17 dB
     - 0.89 / 0.87 dB
     - 0.5 dB
   * - S11, highest
     - -19.14 / -19.55 dB
     - -13.67 / -14.08 dB
     - -14.45 / -14.18 dB
     - 3 dB
   * - IIP3, lowest of three pairs
     - -6.37 / -7.08 dBm
     - -6.02 / -6.54 dBm
     - -7.60 / -8.48 dBm
     - 3 dB

With the real bias every prediction lies within 0.15 dB of the benches but
S11 (within 0.41 dB) and IIP3, which is predicted 0.5 to 0.9 dB low at every
corner, on the safe side. The sizing's V_CE under two tones is not held by
this script. Its crest, 1.24 / 1.20 / 1.29 V at tt, slow_hot and fast_cold
over each corner's ends (1.157 / 1.059 / 1.295 V at the corner points), lies
above the ip3 bench's 1.132 / 1.044 / 1.264 V in the same signoff run, on
the safe side.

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

Its run for this guide was made on an earlier sizing, before QD, the V_CE
rows and the range of R_b of 0.5 to 5 kohm, on 8 cores with nothing else
running, and has not been run again. The two took:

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
simulates one pair at tt. The present call, whose evaluations add the V_CE
at 13 ends, took 50.1 s with its 400 evaluations, about 125 ms each, on a
shared machine.

Refusals
--------

The command prints ``howtune size:`` with the reason on stderr, returns 2
and writes nothing for a spec file that is not valid TOML or lacks a key
(``[tone]`` among them), an unknown key, a limits file without one of the
rows (vce_wake and vce among them) or whose row vce gives no supply and
temperature ends, a missing characterisation table or one without a sweep
at a corner's ends, a garbled ``--band``, and a band outside the
characterisation. The characterisation reads its hybrid-pi from 10 MHz up,
and the equations use it up to f_T / 5 at the least current per device of
the search, which must take in twice the band's top frequency for the
intercept. It also writes nothing when L_g stays under its least Q, or when
no V_B2 divider from the supply less the switch's drop puts Q1 at its V_CE
at tt. When xschem fails on a schematic, the files already written are put
back as they were.
