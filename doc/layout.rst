Layout of the signal path
=========================

The signal path ``cascode`` is drawn from the sizing file. ``layout/cells.py``
reads ``spec/cascode_sizing.toml`` (or the file that ``--sizing`` names) and
draws each of its cells with the device counts and geometries found there. For
``cascode`` it draws every leaf cell first and hands them to
``layout/cascode.py``, which places them and draws the wiring.
``howtune/leaves.py`` writes the netlist of each cell from the same file, so
that every cell has a schematic of its own for LVS. ``make gds`` and ``make
netlists`` run both. When you run ``howtune size`` again, the layout follows
without any edit.

.. list-table::
   :header-rows: 1

   * - Module
     - What it holds
     - Imports
   * - ``layout/cells.py``
     - the leaf cells, the ``cascode`` builder and the command line
     - ``layout/cascode.py``, ``layout/ring.py``, the device modules and
       ``howtune``
   * - ``layout/cascode.py``
     - the floorplan and wiring of ``cascode``, from the leaf cells it is
       handed
     - ``layout/ring.py``, ``hbt``, ``mim``, ``tech``, ``vias`` and
       ``howtune/cascode.py``
   * - ``layout/ring.py``
     - the gap and width of a spiral's substrate ring, which the spiral
       cells and the floorplan share
     - nothing

The imports run one way: ``layout/cascode.py`` does not import
``layout/cells.py``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents, from the sizing file
     - Ports
   * - ``q1_array``, ``q2_array``
     - Q1 and Q2, ``[devices] q1`` and ``q2`` npn13G2 of Nx = 10 side by
       side with shared ties
     - C, B, E, GND
   * - ``qd_array``
     - QD, ``[devices] qd`` npn13G2 of Nx = 10 drawn like Q2; in
       ``cascode`` each is diode-connected and feeds Q2's collector from VCC
     - C, B, E, GND
   * - ``cin``, ``cex``, ``csh``, ``cout``
     - C_in, C_ex, the shunt C and C_out, cap_cmim units in one row
     - PLUS (top plate), MINUS
   * - ``cdec``
     - C_dec, in two rows with their plates joined
     - PLUS, MINUS
   * - ``czero``
     - C_zero, one top plate Z over a row returning to GND and a row of
       ``to_supply`` units returning to VCC
     - Z, VCC, GND
   * - ``rb``, ``rstab``, ``rcc``, ``rbleed``
     - R_b, R_stab, R_cc and R_bleed, straight rppd segments in series
     - PLUS, MINUS, SUB
   * - ``lg``, ``le``, ``ld``
     - the kit's inductor2 with the sizing's w, s, d and nr_r, in a
       substrate ring. A spiral of no turns is drawn as its cut, a
       TopMetal2 bar from LA to LB.
     - LA, LB, GND
   * - ``cascode``
     - all of the above, wired
     - RFIN, RFOUT, VCC, VB1, VB2, GND

signoff runs drc, lvs and pex on each cell on its own (``qd_array``
included), and on ``cascode``. All pass but the pex of the three spiral cells
(section Spirals in sign-off).

``tests/test_cells.py`` draws the cells again from a changed sizing file (four
Q1 devices, ten C_in units, an L_g of three turns and 200 um; three and five QD
devices) and checks that the layout and the netlists follow, and that a cut
L_e is drawn as a short. A sizing file without ``qd``, or with a ``qd`` that is
not a whole number of 1 or more, is refused. The test finds in the drawn
layout the most QD devices that fit their place in ``cascode``, and checks
that this many are drawn and one more is refused.

The kit's KLayout deck, which signoff's drc runs, writes Mn.e (0.24 um on
Metal2 to Metal5 beside a line wider than 0.39 um, over a run of more than
1.0 um) as a separation between the metal and its wide part, with KLayout's
shielding on, and M1.e (0.22 um beside Metal1 wider than 0.3 um) the same way.
Where two wide lines face each other, that separation reports nothing: the
kit's ``run_drc.py`` with table ``metaln``, deep and flat, passes an HBT array
whose base drops on Metal2 stop 0.235 um under the wide emitter strip, and the
same separation with shielding off reports each drop. The drops stop 0.24 um
under the strip (``BASE_DROP_TOP`` in ``layout/hbt.py``) and still enclose
the base strip's vias. In place of the two rules, ``tests/test_wide_space.py``
runs the separation without shielding on every cell that ``make gds`` draws,
``cascode`` and ``bias`` included, and fails on any pair closer than the rule.

Floorplan
---------

L_e lies directly under Q1, turned so that its two feeds face up, with LA (E1)
under the right end of Q1's emitter strap and LB (GND) beside it. Q2 sits over
Q1. L_g is to the left of L_e, turned so that its feeds face the core, and
RFIN leaves at the left edge through C_in, which lies under L_g. L_d is to the
right of L_e with its feeds facing the core, and C_sh and C_out lie between Q2
and L_d. QD lies just above them, right of the RFOUT lead, with its emitter
strap ending 1 um short of L_d's ring, and R_cc sits over QD beside L_d's LA
feed (VD). C_zero, R_stab and C_dec fill the space over Q2 between the two
upper spirals. VB1, VB2, VCC, RFOUT and GND leave at the top edge. Every port
is labelled on TopMetal2, and every inner net of the signal path (G, B1, E1,
MID, C2, VQ, VD and Z) carries one label at the point where its capacitors and
resistors join it.

The cell measures 1182.8 x 645.8 um, 0.764 mm2 (``signoff run`` of
2026-12-23 on the present sizing, figure cascode.area_um2 = 763880; 0.721 mm2
on the sizing before, whose L_d had a trace of 10 um and 175.6 um inside). QD
and R_cc fit in space that was free, so they add no area.
Each spiral keeps 30 um between its substrate ring and the next spiral. QD
grows to the left, under the RFOUT lead, as ``qd`` grows. When it would come
within 2 um of the VCC lead, ``layout/cells.py`` stops with an error.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - E1
     - The emitter strap of Q1 is stacked up to TopMetal2, and a 30 um
       TopMetal2 strip runs from its right end straight down to L_e's LA feed.
   * - B1
     - A TopMetal1 band the width of L_g's feed runs from its LB feed under
       Q1, and drops to the base bus on Metal3 under each Q1 device.
   * - MID
     - Metal3 from Q1's collector bus to Q2's emitter strap, with R_bleed to
       its right.
   * - C2
     - Q2's collector bus is stacked up to TopMetal1 on its own outline, and a
       TopMetal1 band runs to L_d's LB feed, with C_sh and C_out dropping to
       it.
   * - GND
     - A TopMetal2 spine from L_e's LB feed to a bus along the top edge, with
       the ties of Q1 and Q2, C_sh, the ground row of C_zero and C_dec on it.
   * - VB2
     - From Q2's base bus up a TopMetal2 riser to R_stab and the top edge,
       crossing the ground bus on TopMetal1.
   * - VB1
     - From R_b's upper end up a stack to TopMetal2 and the top edge. If R_b
       is so long that the stack would reach the B1 band, VB1 runs on Metal2
       under the band to a stack above it.
   * - VCC
     - A TopMetal2 lead from the top edge to C_zero's supply row, then Metal3
       down to a band over QD's collector bus. The band is on Metal2 to Metal4
       as far as the VQ riser, and QD's base bus joins it on Metal4 over the
       left end of the emitter strap. It crosses under the RFOUT lead.
   * - VQ
     - QD's emitter strap on Metal2 and Metal3, and a Metal3 riser from it,
       over the VCC band, to R_cc's lower end.
   * - VD
     - R_cc's upper end on Metal2 to C_dec's top-plate pad, which runs down
       on Metal3 and Metal4 to L_d's LA feed.

Two things forced the sizing to change while the layout was drawn. The kit's
DRC deck wants slits in TopMetal2 wider than 30 um (Slt.c.TM2), and the corners
of a 30 um spiral trace break that rule, so ``[spirals] widths`` in
``spec/lna.toml`` now ends at 25 um. The wiring of the drawn layout takes part
of the margin of S21 and NF at slow_hot, so ``spec/lna.toml`` gives the sizing
layout allowances (section Where the margin went).

Own extraction
--------------

Magic cannot extract the kit's inductor2, and its extraction of an npn13G2
finds one emitter and exchanges le and we, so ``layout/extract.py`` extracts
``cascode`` itself (``make pex`` writes ``build/pex/cascode.spice``):

1. Every cell but the spirals and the HBT device cells is flattened. Each
   spiral and each HBT becomes a cell of its own name that holds only its pins.
2. Magic extracts that layout without resistance. The MIM units and rppd
   segments stay Magic's devices, and the pin cells are black boxes.
3. KLayout's ``klayout.pex.RNetExtractor`` gives the wire resistance of every
   net that reaches a pin, with the kit's sheet and via resistances. Each pin
   has a node of its own (``E1__q1_array_3_E``), the net's label keeps the
   net's name, and Magic's devices and capacitors stay on that node.
4. Each spiral stands again as the kit's inductor device with the deck's w, s,
   d and nr_r as drawn, and each HBT as an npn13G2 of its cell's Nx.
5. Metal that only couples, such as the rppd bodies, is tied to GND through
   1e15 ohm, so that ngspice finds an operating point.

``signoff`` takes the result as the cell's ``extracted`` netlist. It matched
the schematic and holds 1108 fF of wiring and 132 resistors, more than half
of what Magic finds in the whole layout, where Magic counts the spirals' own
metal (the model's oxide capacitance) as wiring (``signoff run --only
drc,lvs,pex`` of 2026-12-24 on the present layout, figure cascode.wiring_fF =
1107.9). The figures
below come from the drawing on the sizing before R_b was held at 5 kohm,
whose cascode held 1087 fF.

The four QD devices come back as npn13G2 of Nx = 10 (``Xqd_array_1`` to
``Xqd_array_4``), so VCC and VQ now reach device pins and have wire
resistance: 1.30 ohm from the VCC label to QD's collectors and bases, and
0.15 ohm from the VQ label to its emitters, all pins tied. R_cc is one of
Magic's devices, so it sits on the VQ and VD label nodes without the wire
between. Against the same layout without QD on the same sizing (extracted
while QD was drawn; not committed), QD adds 80 fF of wiring, 43 fF of it
between VCC and VQ inside the array. The signal path's nets keep their
wiring: B1, E1, G, MID, Z, RFIN, VB1 and VB2 are unchanged, C2 has 0.06 fF
less and RFOUT 0.16 fF more, and the wire resistances of every net but VCC and
VQ are the same.

.. list-table::
   :header-rows: 1

   * - Net
     - Without QD
     - With QD
   * - C2
     - 127.37 fF
     - 127.31 fF
   * - RFOUT
     - 37.81 fF
     - 37.97 fF
   * - VD
     - 160.95 fF
     - 157.99 fF
   * - VCC
     - 117.04 fF
     - 197.88 fF
   * - VQ
     - (not there)
     - 46.55 fF
   * - all wiring
     - 1007.4 fF
     - 1087.2 fF

The resistance in series with Q1 comes from that netlist by nodal analysis
(``layout/series.py``, written by ``make pex`` to
``build/pex/cascode_series.csv``). The device figures are r_e and r_b of the
characterisation at typ, Nx = 10 and 0.78 mA per device.

.. list-table::
   :header-rows: 1

   * - Path
     - Wiring
     - Device
     - Share
   * - Q1's emitters, tied, to L_e's E1 end
     - 0.126 ohm
     - r_e 0.570 ohm (five in parallel)
     - 22%
   * - Q1's bases, tied, to L_g's B1 end
     - 0.313 ohm
     - r_b 2.43 ohm (five in parallel)
     - 13%
   * - each Q1 device's emitter
     - 0.19 to 0.28 ohm
     - r_e 2.85 ohm
     - 7 to 10%
   * - each Q1 device's base
     - 0.75 to 0.87 ohm
     - r_b 12.2 ohm
     - 6 to 7%
   * - L_g's G end to the G label
     - 0.019 ohm
     -
     -

KLayout's RNetExtractor counts squares along each shape. On the narrow base bus
of the first cut it gave 1.92 ohm for the outer device where a finite-difference
estimate gave 0.99 ohm, so the device figures can be up to twice too high where
current spreads in a narrow strip. Its tessellating mode, which would be
exact, stops with an internal error on this geometry in KLayout 0.30.12. The
extraction uses the typical resistances at every corner, and puts all of a
net's capacitance at its label.

Where the margin went
---------------------

The first layout, on the sizing without allowances, missed two rows after
extraction at slow_hot: S21 fell from 15.37 to 13.60 dB at 1.98 GHz and NF rose
from 2.31 to 2.51 dB (``scripts/extraction_figures.py`` on the working tree
before the allowances; not committed). Adding each extracted capacitance to the
schematic in turn showed where it went (ngspice ``sp`` and ``.noise`` at
slow_hot):

.. list-table::
   :header-rows: 1

   * - Parasitic
     - S21 at 1.98 GHz
     - NF
   * - 130 fF on C2, mostly its TopMetal1 band to L_d and the collector's stack
     - -1.67 dB
     - 0
   * - 60 fF from B1 to E1, where the E1 plate covered the B1 band
     - -0.22 dB
     - +0.09 dB
   * - 50 fF from B1 to GND
     - -0.08 dB
     - +0.05 dB
   * - 128 fF on G, 118 fF on MID, 70 fF on E1, 160 fF on VD
     - under 0.1 dB each
     - under 0.05 dB each

The layout was mended first. The E1 plate became a strip over the emitter strap
and one down to the feed, which took B1 to E1 from 60 to 51 fF. The B1 band
now drops to the base bus under every device, which took the tied bases'
wiring from 0.585 to 0.318 ohm. The collector's stack was narrowed to the bus,
which left C2 at 131 fF, because most of it is the band. These mends brought NF
back to 2.47 dB but left S21 at 13.60 dB. The capacitance of C2 tunes the
output, so the sizing takes the extracted wiring as allowances (``[layout]`` in
``spec/lna.toml``) and sizes the output match, L_d and the input with it.
``tests/test_layout_allowance.py`` holds the change that each allowance makes
in the sizing's equations to the change that the same capacitor makes in
ngspice. The figures after extraction are in Figures after extraction.

Spirals in sign-off
-------------------

The cells ``lg``, ``le`` and ``ld`` stay in ``signoff/pending`` with a
``tool:`` row each. On its own, each is a spiral and its ring, so its wiring is
almost nothing, while Magic counts the spiral's metal as wiring. The model's
oxide capacitance holds that metal, and ``tests/test_spiral.py`` compares it
with Magic within 15% (146.3 against 146.1 fF for lg, 86.1 against 83.8 fF for
le, 140.5 against 140.3 fF for ld, in its run of 2026-12-23 on the present
sizing). ``cascode`` needs no such row, since its
wiring is more than half of what Magic finds even with the spirals' metal
counted, and signoff's pex passes it.
