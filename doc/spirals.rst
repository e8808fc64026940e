Spiral inductors
================

L_g, L_e and L_d are the kit's inductor2 PCell, each in a cell of its own
with labelled pins and a substrate ring. The kit's LVS deck recognises the
PCell as its ``inductor`` device, but the kit has no model for that device
and Magic cannot extract it. The project therefore supplies both: a lumped
ngspice model in ``models/inductor.lib``, with the same equations in
``howtune/inductor.py``, and an extraction of its own for every cell that
holds a spiral.

Cells
-----

The geometries come from the sizing file (``[l_g]``, ``[l_e]`` and
``[l_d]`` of ``spec/cascode_sizing.toml``), and ``howtune/leaves.py``
writes each cell's netlist with the same values on the kit's inductor device.
The ports of each cell are LA and LB (the two ends, on TopMetal1, or on
TopMetal2 for a single turn) and GND (the substrate ring, on Metal1). The
present sizing gives:

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - w (um)
     - s (um)
     - d (um)
     - Turns
     - L and Q at 1.845 GHz, 85 C (sizing file)
   * - ``lg``
     - base inductor L_g
     - 12.5
     - 2.1
     - 197.12
     - 4
     - 6.39 nH, 10.8
   * - ``le``
     - degeneration L_e
     - 25
     - 2.1
     - 263.64
     - 1
     - 0.636 nH, 7.6
   * - ``ld``
     - load L_d
     - 12.5
     - 2.1
     - 186.28
     - 4
     - 6.00 nH, 10.5

The trace widths of the sizing end at 25 um, because the corners of a wider
trace break the kit's slit rule for TopMetal2 (Slt.c.TM2).

The model gives the figures below, printed by
``pytest tests/test_inductor.py -s -k band_figures`` for the plan's first-cut
geometries (12.5 um, 255 um and 3 turns for lg; 3 um, 34.1 um and 2 turns for
le; 10 um, 220 um and 3 turns for ld), which the tests keep as the model's
cases. L and R are those of the series branch,
and Q is omega L / R. The single-ended Q is the Q seen at one end with the
other end and the substrate grounded, so it also holds the substrate loss.

.. list-table::
   :header-rows: 1

   * - Cell
     - L at 1.71 / 1.845 / 1.98 GHz (nH)
     - R at 1.845 GHz, 27 / 85 C (ohm)
     - Q at 1.845 GHz, -40 / 27 / 85 C
     - Single-ended Q, 85 C
     - Self-resonance (GHz)
   * - ``lg``
     - 5.031 / 5.018 / 5.007
     - 5.16 / 6.04
     - 14.4 / 11.3 / 9.7
     - 8.5
     - 15.3
   * - ``le``
     - 0.289 / 0.282 / 0.277
     - 2.69 / 3.15
     - 1.5 / 1.2 / 1.1
     - 1.1
     - 275
   * - ``ld``
     - 4.380 / 4.366 / 4.354
     - 5.56 / 6.51
     - 11.6 / 9.1 / 7.8
     - 7.3
     - 18.7

The plan asks for L_g of 5 to 6 nH with a Q of 12 or more at 85 C. In this
model that Q is out of reach. The PCell draws its no-fill layers over a
marker that is 60 um wider than the coil, and GFil.i of the Layout Rules
(section 5.9) allows no such shape of 400 um or more. The marker of ``lg``
is 398.46 um wide (``test_largest_marker_under_the_rule_is_drawn``).
``test_plans_q_for_l_g_is_out_of_reach``
in ``tests/test_inductor.py`` tries every inductor2 of 1 to 6 turns, w of 2
to 30 um in steps of 0.5 um, s of 2.1 um and d on a 1 um grid whose marker
keeps under 400 um. For 5 to 6 nH at 1.845 GHz the highest Q at 85 C it
finds is 10.55 (4 turns, w = 12.5 um, d = 186 um, 5.99 nH). ``lg`` takes
5.02 nH at a Q of 9.7 instead, because its resistance is the lower of the two
(6.04 against 6.62 ohm at 85 C), and the NF follows the resistance. With
w of 15 um or more, the widths that the plan names, no inductor2 within the
rule reaches more than 4.58 nH (the same test, on its 1 um grid of d).

The two-turn L_e of the plan has 2.69 ohm of series resistance at 27 C,
because a coil of 0.3 nH with two turns needs a narrow trace and its feeds
are long beside it. A single wider turn would have less, and the choice
belongs to the sizing, which takes one turn of 25 um.

What the kit's deck reports
---------------------------

``layout/deck_study.py`` draws seven PCells, reads each with the kit's LVS
deck (``run_lvs.py --net_only``) and measures the drawn shapes. Its output
is ``tests/cases/inductor2_deck.csv``, and ``tests/test_spiral.py`` holds
the rules below against it. The deck reports:

- w as drawn, and nr_r as the number of turns.
- s as the least space between turns, which is 0 to 0.4% under the drawn s
  (2.093 to 2.1 um for 2.1 um).
- d as the outer width of the coil less 2 (nr_r - 1) s and 2 nr_r w. The
  PCell places each turn 10 nm further out than w + s, so the reported d is
  the drawn inner diameter plus 2 (nr_r - 1) (s + 10 nm - s_deck), which
  is 0.02 to 0.07 um more.

The reported d is therefore the inner diameter, and the model takes it as
such. It rebuilds the outer diameter as d + 2 nr_r w + 2 (nr_r - 1) s, which
meets the drawn outer width within 0.01%.

A PCell asked for an inner diameter under its least value draws the least
value and says nothing. The least value depends on w, s and the turns
(``inductor_minD`` of the kit's PCell code, reproduced in
``inductor.minimum_diameter`` and tested against the kit's function). The
design review's coil of d = 60 um, w = 5 um, s = 2.1 um and three turns was
such a request: the PCell drew d = 84.76 um, and the deck reported
84.812 um for that drawing. ``layout/spiral.py`` refuses such a request, and
also one off the 10 nm grid or one whose marker would break GFil.i.

The model
---------

``models/inductor.lib`` defines the subcircuit ``inductor LA LB SUB`` with
the deck's parameters w, s, d and nr_r in metres. It is a pi network. The
series branch is the inductance, the DC resistance and one skin section (a
resistor in parallel with an inductor). At each end, half of the oxide
capacitance leads to a node that goes to SUB through the substrate
resistance and capacitance.

.. list-table::
   :header-rows: 1

   * - Element
     - Expression
     - Source
   * - Inductance
     - mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), with
       c1 to c4 of 1.07, 2.29, 0 and 0.19
     - Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for
       Planar Spiral Inductances" (1999), current-sheet expression and its
       octagon coefficients
   * - Trace length
     - 8 tan(pi / 8) n d_avg on TopMetal2, and two feeds of 31 um plus
       (n - 1) (w + s) on TopMetal1 (TopMetal2 for one turn)
     - the PCell's drawing
   * - Series resistance
     - rho l / (w_eff delta (1 - exp(-t / delta))) for each metal, with
       w_eff = w plus the line width delta
     - C. P. Yue and S. S. Wong, "Physical Modeling of Spiral Inductors on
       Silicon" (2000)
   * - Metals
     - TopMetal2 11 mohm/sq, 3.0 um, 3800 ppm/K, -0.14 um; TopMetal1
       18 mohm/sq, 2.0 um, 3700 ppm/K, -0.10 um
     - SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.16
   * - Oxide capacitance
     - eps_ox l w / t_ox, half at each end, with eps_r = 4.1 and t_ox of
       11.23 um under TopMetal2 and 6.43 um under TopMetal1
     - sections 2.16 (the sum of the layer thicknesses from the silicon up)
       and 2.17 (CATOPMET2 of 13 aF/um2 across TILTM2 of 2.8 um gives 4.1)
   * - Substrate
     - at each end, a disc with half the area under the trace and feeds, on
       a half space of 50 ohm cm: R = rho / (4 a), C = 4 eps_si a
     - section 2.13 (RSBLK); eps_si = 11.9

The skin section has its corner where the skin depth equals the TopMetal2
thickness (929 MHz), and its resistor is set so that the series resistance
equals the Yue and Wong expression at 1.845 GHz. At DC the branch has the
DC resistance exactly. Every resistor of the series branch carries
TopMetal2's temperature coefficient. Scaling every resistance of an RL
network by the same factor is what a change of resistivity does to the skin
effect, so the section stays right at any temperature. The substrate
resistance has no temperature coefficient.

The skin section adds inductance below its corner. The series inductor is
reduced by the section's share at 1.845 GHz, so the whole branch has the
current-sheet value there. L_g reads 5.422 nH at 10 MHz against 5.018 nH
at 1.845 GHz (the same run as the table above).

The resistance of the section saturates above its corner, while the
expression goes on rising with the square root of frequency. The two agree
at 1.845 GHz by construction. The model leaves out the capacitance between
turns and across the crossings, the proximity effect between turns, the
TopMetal1 of the crossings, and the temperature dependence of the
substrate.

``howtune/inductor.py`` computes the same elements (``Spiral.elements``) and
evaluates the network: series impedance, Y parameters with SUB grounded, L
and R of the series branch, the two Q figures and the self-resonance.
``from_deck`` builds a ``Spiral`` from a netlist's values and allows the
deck's 0.4% on s.

Own extraction
--------------

``make pex`` runs ``layout/extract.py`` on every cell that holds a spiral
and writes ``build/pex/CELL.spice``, which signoff reads as the cell's
``extracted`` netlist. For ``cascode`` it also empties the HBTs to their pins
and adds the wire resistance (Layout of the signal path, section Own
extraction). For each cell it:

1. flattens every cell but the spirals into the top cell,
2. measures each spiral across the middle of its octagon (turns, w, s and
   the inner diameter) and empties it down to its two pins,
3. runs Magic on that layout with the emptied spirals as abstract views, so
   that each becomes a call of a black box with the nets of LA and LB,
4. writes each call as the kit's inductor device with the measured w, s and
   nr_r and with d by the deck's rule, its third terminal on Magic's
   substrate net, and the ports in the order of the schematic.

A missing GDS, a cell without a spiral, a spiral without its LA and LB pins
or a pin without its text stops the extraction with a message, and nothing
is written for that cell.

signoff's lvs matches all three cells through the kit's KLayout deck. Its
netgen run on the own netlists (``build/signoff/lna/cells/CELL/given``)
ends with "Circuits match uniquely" for each. Its pex bar, that the
netlist holds at least half of the capacitance that Magic finds, cannot be
met. Magic, given the whole layout, counts the spiral's own metal as wiring
(146.1 fF for ``lg``), and that capacitance sits inside the inductor model as
its oxide capacitance. The three pex items therefore stand in
``signoff/pending`` with reasons that begin with ``tool:``. In their place,
``tests/test_spiral.py`` runs Magic on the whole layout and holds the
model's oxide capacitance plus the netlist's wiring to it within 15%. Its
run of 2026-12-23 on the present sizing gave:

.. list-table::
   :header-rows: 1

   * - Cell
     - Magic, whole layout (fF)
     - Model oxide (fF)
     - Own netlist wiring (fF)
   * - ``lg``
     - 146.09
     - 146.32
     - 0.054
   * - ``le``
     - 83.81
     - 86.05
     - 0.151
   * - ``ld``
     - 140.27
     - 140.51
     - 0.054

Geometry check
--------------

``layout/spiral_check.py`` measures every spiral placed in a cell's GDS and
pairs each with an inductor instance of the same turns and with w, s and d
within 1% in every netlist it is given. Run it from the project's root::

    build/venv/bin/python layout/spiral_check.py lg le ld

By default it reads the schematic netlists in ``build/netlist`` and the own
extractions in ``build/pex``. A drawn spiral without an instance, an
instance without a drawn spiral, a garbled or missing netlist and a GDS
without spiral all fail it. ``tests/test_spiral.py`` runs it on the built
cells and on four copies of the project that the patches
``tests/cases/spiral_*.patch`` change in width, space, inner diameter or
turns, and each of those must fail.
