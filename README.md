# Howtune

Howtune sizes SiGe low-noise amplifiers on the IHP SG13G2 kit from equations and proves the result on one laid-out block. The first block is a 1710 to 1980 MHz single-ended cascode LNA built from npn13G2 devices with inductive degeneration on a 2.5 V supply. It has an sg13_lv_nmos bias mirror, an enable pin and a precharge of the bias nodes, so that a time-division receiver can wake it within 1 us.

The cascode core is drawn so far. Its cells are signed off on their own, and the rest of the block follows.

| cell | contents |
|---|---|
| `q1_array` | input device Q1: three npn13G2 of Nx = 10 side by side, sharing their substrate ties |
| `q2_array` | cascode device Q2: two npn13G2 of Nx = 10 |
| `cex` | C_ex, four cap_cmim units of 14.09 x 14.09 um, 1.2 pF |
| `lna_core` | Q2 stacked on Q1, with C_ex across Q1's base and emitter |

The ports of `lna_core` are B1 and E1 (Q1's base and emitter), MID (Q1's collector and Q2's emitter), B2 and C2 (Q2's base and collector) and GND (ground and substrate).

## Setting up

You need a machine with the kit in `$PDK_ROOT` (ihp-sg13g2), KLayout, Magic, Netgen, xschem, ngspice, GNU make and Python 3.11. `signoff` must be on PATH as well. It is the project's sign-off tool: it runs the kit's DRC, LVS and extraction, the benches at every corner and the planted faults, and its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands set up a fresh clone:

| command | does |
|---|---|
| `make` | installs the Python environment in `build/venv`, builds the GDS and the netlists of the core cells, and runs `signoff run signoff/lna.toml` on them |
| `make test` | installs the same environment, builds the cells and runs the tests |

`bash .ci/run` does all of this as CI does. It also installs the system packages it uses and prints the time of each step.

## Layout

The layouts are written in KLayout Python (`klayout.db`) under `layout/`, and `make gds` writes them to `build/gds/`. The primitives are the project's own.

| module | draws |
|---|---|
| `layout/hbt.py` | an npn13G2 with Nx of 1 to 10 in a cell of its own, and arrays of such cells as repeated instances |
| `layout/guard.py` | a substrate guard ring of Activ and pSD with contacts and Metal1, which is also the tie of every HBT |
| `layout/mim.py` | a row of cap_cmim units on one Metal5 plate, with both plates brought down to Metal3 |
| `layout/cells.py` | the four core cells |

The Layout Rules forbid any change to the npn13G2 inside TRANS (section 6.1), so the device follows the kit's predefined layout dimension by dimension, and the kit's LVS deck reads its Nx. Neighbouring devices share one tie, which npnG2.f allows. A MIM unit must be at least 1.56 um on each side, because its top plate must meet the least TopMetal1 width.

The schematics are xschem drawings under `xschem/`, and `make netlists` writes their netlists to `build/netlist/`.

## Specification and sign-off

The specification is `signoff/lna.limits.toml`, an exact copy of the locked file, which `signoff/lna.toml` includes. `signoff/lna.toml` adds the cells, the project's own rows and the planted faults. Every row that cannot be met yet, every cell of the plan that is not drawn yet and every planted fault that is not built yet has a line in `signoff/pending` with its reason.

The project's own rows run the wake and power-down figures at both supply ends and both temperature ends of every corner, where the specification's rows run only at the three corners. The fault `q2_base_collector_short` (`tests/faults/`) shorts Q2's base to its collector in the layout of `lna_core`, which LVS must catch.

The findings of the design review, their fixes and what covers them are in `doc/design_review.rst`.

## Device characterisation

The sizing reads the npn13G2's small-signal parameters from `tests/cases/npn13G2_char.csv`: g_m, f_T, C_pi, C_je, C_bc, tau_f, r_b and r_e against collector current, for each corner (typ, fast and slow), Nx of 1, 4, 8 and 10, and V_CE of 0.8 and 1.2 V. `howtune char npn13G2 --corners typ,fast,slow` makes the table from the kit's VBIC model in ngspice in about a second, and a test remakes it and compares. The method, the columns and the comparisons with the model card are in `doc/char.rst`.

## Command line

| command | does |
|---|---|
| `howtune layout` | builds the GDS of every cell and the schematic netlists |
| `howtune char npn13G2 --corners typ,fast,slow` | characterises the npn13G2 in ngspice and writes `tests/cases/npn13G2_char.csv` |
