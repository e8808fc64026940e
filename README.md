# Howtune

Howtune sizes SiGe low-noise amplifiers on the IHP SG13G2 kit from equations and proves the result on one laid-out block. The first block is a 1710 to 1980 MHz single-ended cascode LNA built from npn13G2 devices with inductive degeneration on a 2.5 V supply. It has an sg13_lv_nmos bias mirror, an enable pin and a precharge of the bias nodes, so that a time-division receiver can wake it within 1 us.

The signal path `cascode` and the bias cell `bias` are laid out, each with its cells, and signoff runs drc, lvs and pex on every cell on its own; all pass but the pex of the three spiral cells, which stays open with a `tool:` reason. `howtune size cascode` sizes the whole signal path from the specification and writes the sizing file and the schematics of `cascode` and `bias`, and the layouts and the netlists of the leaf cells are drawn from that file. The top cell `lna` joins the two. `lna` is not laid out yet, so every row of the specification runs on the schematic of `lna`, and the signal path's own figures after extraction are in `doc/extraction.rst`.

| cell | contents |
|---|---|
| `q1_array`, `q2_array` | Q1 and Q2: five and four npn13G2 of Nx = 10 side by side, sharing their substrate ties |
| `qd_array` | QD: four diode-connected npn13G2 of Nx = 10 between VCC and R_cc, whose drop follows Q2's V_BE, so that Q2's V_CE is set by the V_B2 divider alone |
| `cin`, `cex`, `csh`, `cout`, `cdec`, `czero` | C_in, C_ex, the output match's shunt C and C_out, C_dec and C_zero, rows of cap_cmim units |
| `rb`, `rstab`, `rcc`, `rbleed` | R_b, R_stab, R_cc and R_bleed, rppd segments in series |
| `lg`, `le`, `ld` | L_g, L_e and L_d, the kit's inductor2 in a substrate ring |
| `cascode` | the signal path: L_g, Q1 over L_e, Q2 over Q1, L_d and the cells above, wired (`doc/layout.rst`) |
| `bias` | supply switch, PTAT reference with its start-up, LV mirror with its filter and cascode, replica, V_B2 divider and the precharge |
| `lna` | `cascode` and `bias`, schematic only |

The sizes of every leaf cell are those of `spec/cascode_sizing.toml`. The ports of `lna` are RFIN and RFOUT (50 ohm, DC blocked), VCC (2.375 to 2.625 V), GND and EN (0 V off, VCC on), raised only after VCC is within its range. The ports of `cascode` are RFIN, RFOUT, VCC, VB1 (the base feed through R_b), VB2 (Q2's base) and GND, labelled on TopMetal2. The ports of `bias` are VCC, EN and GND, and VSW (the switched supply), VB1 and VB2. The ports of the leaf cells are in `doc/layout.rst`.

## Setting up

You need a machine with the kit in `$PDK_ROOT` (ihp-sg13g2), KLayout, Magic, Netgen, xschem, ngspice, GNU make and Python 3.11. The Python environment (klayout, numpy, scipy, jinja2, spicelib and pytest) is installed from PyPI into `build/venv` by the commands below. `signoff` must be on PATH as well. It is the project's sign-off tool: it runs the kit's DRC, LVS and extraction, the benches at every corner and the planted faults, and its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands set up a fresh clone:

| command | does |
|---|---|
| `make` | installs the Python environment in `build/venv`, builds the GDS and the netlists of the cells and the own extraction of the spirals and of `cascode`, and runs `signoff run signoff/lna.toml` on them |
| `make test` | installs the same environment, builds the same and runs the tests |

`bash .ci/run` does all of this as CI does. It also installs the system packages it uses and prints the time of each step.

## Layout

The layouts are written in KLayout Python (`klayout.db`) under `layout/`, and `make gds` writes them to `build/gds/`. The primitives are the project's own.

| module | draws |
|---|---|
| `layout/hbt.py` | an npn13G2 with Nx of 1 to 10 in a cell of its own, and arrays of such cells as repeated instances |
| `layout/guard.py` | a substrate guard ring of Activ and pSD with contacts and Metal1, which is also the tie of every HBT |
| `layout/mim.py` | rows of cap_cmim units, each on one Metal5 plate, with both plates brought down to Metal3 |
| `layout/spiral.py` | the kit's inductor2 PCell, refusing a geometry that the PCell would change or that would break GFil.i |
| `layout/mos.py` | sg13_lv_nmos, sg13_hv_nmos and sg13_hv_pmos with W, L and fingers, each in its substrate ring or NWell tap ring |
| `layout/rppd.py` | rppd resistors as straight segments side by side, joined in series by Metal1 |
| `layout/bias.py` | the bias cell, from the device list that `howtune/bias.py` makes of the sizing file |
| `layout/cells.py` | the leaf cells of the signal path from the sizing file (`--sizing` names another), `cascode` and `bias` |
| `layout/cascode.py` | the floorplan and wiring of `cascode` |
| `layout/ring.py` | the gap and width of a spiral's substrate ring, which the cells and the floorplan share |
| `layout/extract.py` | the own extraction of the spiral cells and of `cascode`, with wire resistance by KLayout's `klayout.pex` (`make pex`, into `build/pex/`) |
| `layout/series.py` | the wire resistance in series with Q1's emitters and bases, against r_e and r_b (`build/pex/cascode_series.csv`) |
| `layout/spiral_check.py` | the drawn spirals against the netlists that carry them |
| `layout/deck_study.py` | the kit LVS deck's readings of seven PCells, in `tests/cases/inductor2_deck.csv` |

The Layout Rules forbid any change to the npn13G2 inside TRANS (section 6.1), so the device follows the kit's predefined layout dimension by dimension, and signoff's lvs reads its Nx. Neighbouring devices share one tie, which npnG2.f allows. A MIM unit must be at least 1.56 um on each side, because its top plate must meet the least TopMetal1 width.

The schematics are xschem drawings under `xschem/`, and `make netlists` writes their netlists to `build/netlist/`. `xschem/cascode.sch`, `xschem/bias.sch` and their symbols are written by `howtune size` and committed; edit the sizing inputs and run the command again rather than the drawing. `xschem/lna.sch` is drawn by hand. The leaf cells' netlists are written in SPICE from the sizing file by `howtune/leaves.py`, which `make netlists` also runs.

## Spirals

The kit has no model for its inductor device, and Magic cannot extract it. `models/inductor.lib` is the project's lumped model of the device, with the parameters w, s, d and nr_r that the kit's LVS deck reports: current-sheet inductance, TopMetal2 resistance with skin effect and its temperature coefficient, oxide capacitance at both ends and the substrate below. `howtune/inductor.py` evaluates the same equations. signoff includes the model in every simulation, and each spiral cell and `cascode` name their own extraction, made by `make pex`, as their extracted netlist. The model, the deck's conventions, the extraction, the geometry check and the figures of the three cells are in `doc/spirals.rst`. The extraction of `cascode`, with wire resistance, is in `doc/layout.rst`, and `make extraction` (`scripts/extraction_figures.py`) runs S21, S11, NF and IIP3 of `cascode` at tt, slow_hot and fast_cold on its schematic and extracted netlists and writes both with the change and the margin (`doc/extraction.rst`).

## Specification and sign-off

The specification is `signoff/lna.limits.toml`, an exact copy of the locked file, which `signoff/lna.toml` includes. `signoff/lna.toml` adds the cells, the project's own rows and the planted faults. Every row that cannot be met yet, every cell of the plan that is not drawn yet and every planted fault that is not built yet has a line in `signoff/pending` with its reason. The pex items of the three spiral cells are there as well, with reasons that begin with `tool:`. signoff's pex wants the extracted netlist to hold at least half the capacitance that Magic finds, and Magic counts the spiral's metal as wiring, where the project's model holds it as the device's oxide capacitance. A test compares the two instead (`doc/spirals.rst`). `cascode` passes that check, since its own wiring is more than half of what Magic finds.

The benches are plain ngspice decks under `benches/`, and signoff runs them on the schematic of `lna` until its layout exists. `benches/dc.sp` (enabled) and `benches/pd.sp` (EN low) print the supply current, the highest HBT V_CE and the highest voltage between two terminals of any sg13_lv device. `benches/m1_off.sp` and `benches/ref_off.sp` hold two states of the wake-up in DC: M1's gate at 0 V, and the reference at zero current. `benches/wake.sp` wakes the block from power-down with a -30 dBm tone at its input and disables it again, and its post script `benches/wake.py` prints the gain error 1 us after EN rises, the core current at that time and the timing of the precharge. `benches/safe.sp` raises a tone at 1.71, 1.845 and 1.98 GHz from -36 to -6 dBm on the enabled block, and `benches/safe.py` prints the highest input level at which every HBT stays under 1.5 V, a datasheet figure outside the rows that `signoff sim signoff/lna.toml safe --schematic --corner CORNER` gives, since signoff's run leaves out a bench that no row uses. The two post scripts and `benches/p1db.py` share one tone fit, `benches/tone.py`. `make probes` (`python -m howtune.probes`) writes the device probes of these benches, of `benches/p1db.sp` and of `benches/ip3.sp` from the netlist of `lna`, and a test fails when a device has none. The RF benches `benches/sp.sp`, `stab.sp`, `noise.sp`, `ip3.sp` and `p1db.sp` measure S-parameters over the band (with a Touchstone file of each run), Rollett K from 10 MHz to 20 GHz, NF from a 290 K source, the lowest IIP3 of three tone pairs with the highest HBT V_CE over the two tones' window (row vce_two_tone of `signoff/lna.toml`), and the lowest OP1dB of three frequencies (`doc/rf.rst`). After signoff, CI holds the predictions of `howtune size` at tt against them (`scripts/hold_predictions.py`). CI's steps and their budget are in `doc/ci.rst`. signoff runs every bench with `rshunt=1e12` and `gmin=1e-15` (`[spice]` of `signoff/lna.toml`), because ngspice's stepping otherwise failed at some points: with the default gmin the operating point of `lna` at slow_hot found no solution on the present sizing. The bias cell, its hand values, the comparison of references and its figures are in `doc/bias.rst`, with the mismatch study of its supply current: `python scripts/mismatch_study.py --point tt --samples 300` runs the dc bench with mismatch on each matched group of the bias chain alone and gives each group's share of the supply current's variance, and `studies/runs.sh OUT CORES` runs the 300-sample and 16-sample runs of `studies/mismatch.toml` with `signoff sim`. Neither is in CI.

The project's own rows run the wake and power-down figures at both supply ends and both temperature ends of every corner, where the specification's rows run only at the three corners, and judge the held states. The fault `q2_base_collector_short` (`tests/faults/`) shorts Q2's base to its collector in the layout of `cascode`, which LVS must catch. The faults that edit the sizing file, the schematics and the bias cell's device list (`le_cut_turn`, `mirror_ratio_s21`, `mirror_ratio_s11` and `precharge_removed`) are written by `scripts/fault_patches.py`, which must run again after `howtune size`; a test fails when a committed patch differs from the one it writes.

The findings of the design review, their fixes and what covers them are in `doc/design_review.rst`.

## Device characterisation

The sizing reads the npn13G2's small-signal parameters from `tests/cases/npn13G2_char.csv`: g_m, f_T, C_pi, C_je, C_bc, tau_f, r_b and r_e against collector current, for each corner (typ, fast and slow) at -40, 27 and 85 C, Nx of 1, 4, 8 and 10, and V_CE of 0.6, 0.8 and 1.2 V. `howtune char npn13G2 --corners typ,fast,slow` makes the table from the kit's VBIC model in ngspice in a few seconds, and a test remakes it and compares. The method, the columns and the comparisons with the model card are in `doc/char.rst`.

## Sizing

`howtune size cascode --band 1.71e9,1.98e9 --spec spec/lna.toml` reads the sizing inputs in `spec/lna.toml`, the rows and corners of `signoff/lna.limits.toml` and the characterisation table. It chooses Q1's device count and current, C_ex, R_b, L_g, L_e and L_d as inductor2 geometries, and the output match, with the wiring of the drawn layout as allowances (`[layout]` in `spec/lna.toml`, `doc/layout.rst`), by a bounded search over the nodal equations of the signal path (S-parameters, noise, and IIP3 by a Volterra series). It prints the predicted S21, S11, NF and IIP3 over the band at tt, slow_hot and fast_cold, and writes `spec/cascode_sizing.toml`, the xschem schematic and symbol `xschem/cascode.sch` and `xschem/cascode.sym`, and the netlist `build/netlist/cascode.spice`. From the sized core current it also sizes the bias cell (R_ptat, the replica's N R_b, the V_B2 divider, the split of C_zero and the delays of the precharge one-shots) and writes `xschem/bias.sch`, `xschem/bias.sym` and `build/netlist/bias.spice`. The core current at tt is held so that the supply current stays under 6 mA where the dc bench finds it highest, with the bias current and the spread that `spec/lna.toml` takes from that bench, and so that it stays there over mismatch: the sizing predicts the supply current's sigma from the PTAT cell's and the replica's device counts (row icc_mc_ends, at nominal plus three sigma), and checks S21 and NF at slow_hot and IIP3 at fast_cold at the core current less three sigma. It also computes the DC operating point of Q1 and Q2 at every corner and at both supply and temperature ends of each, adds Q2's swing at the wake bench's -30 dBm tone, and holds more figures as constraints of the search: the highest V_CE with the tone (row vce_wake, with 0.1 V of margin), and Q2's V_CE under two such tones as the ip3 bench applies them, at most 1.4 V on their crest (row vce_two_tone) and at least 0.15 V on their trough so that IIP3 stays off saturation. R_b is kept at 5 kohm or less, since Q1's base network charges through it on wake-up. A test simulates that netlist in ngspice at tt and holds the predictions to S21 within 1.5 dB, NF within 0.5 dB, S11 within 3 dB and IIP3 within 3 dB. The ports of `cascode` are RFIN, RFOUT, VCC, VB1 (the base feed through R_b), VB2 (Q2's base) and GND. When the best design that it finds misses a row's limit, it names each such row in the row's own units, writes nothing into the project and exits 1; with `--out` it writes that design there and still exits 1. A row met only inside its margin is named too, with exit 0. The equations, the search, the chosen sizing, its comparison with ngspice and its speed against a brute-force ngspice grid (`scripts/benchmark_size.py`, run by hand) are in `doc/sizing.rst`.

## Command line

| command | does |
|---|---|
| `howtune layout` | builds the GDS of every cell, the schematic netlists and the own extraction of the spirals and `cascode` |
| `howtune char npn13G2 --corners typ,fast,slow` | characterises the npn13G2 in ngspice and writes `tests/cases/npn13G2_char.csv` |
| `howtune size cascode --band 1.71e9,1.98e9 --spec spec/lna.toml` | sizes the signal path and the bias cell and writes the sizing file, both schematics, their symbols and netlists |
| `howtune cascade --stage a.toml --stage b.toml [--stage ...]` | total gain, NF (Friis) and IIP3 (composed power series) of stages in cascade, with each stage's share; a stage may be a sizing file as `spec/cascode_sizing.toml@slow_hot` (`doc/cascade.rst`) |
| `howtune tune emitter --ic 60e-3` | common-mode emitter resistance R_E = V_T / (2 I_EE) of a differential pair whose devices each carry I_C (`doc/tune.rst`) |
| `howtune tune base --ic 0.78e-3 --vce 1.2 --corner typ` | common-mode base resistance R_CM = beta_f tau_f / (2 (C_je + C_bc)) from the characterisation table, and the IM3 residual it leaves (`doc/tune.rst`) |

## Python packages

The project imports klayout, numpy, scipy, jinja2, spicelib, scikit-rf and pytest. The wire resistance of the own extraction comes from klayout's own R extractor (`klayout.pex`). scikit-rf reads the Touchstone files that the sp and stab benches write, and gives Rollett's K. spicelib reads the netlist of `lna` for the device probes. The sizing writes its own netlists through xschem and reads no SPICE, so it does not use spicelib.
