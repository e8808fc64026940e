Design review
=============

The first block that Howtune sizes is a 1710 to 1980 MHz single-ended
cascode LNA on IHP SG13G2. It has npn13G2 devices with inductive
degeneration on a 2.5 V supply, an sg13_lv_nmos bias mirror, an enable pin
and a precharge of the bias node. It serves time-division receivers, which
switch their front end off between bursts and need the LNA awake within
1 us of enable. The design review read the requirements and the first plan
of this block and looked for three kinds of failure (ordinary operation,
limits and mode changes, and budgets). A second review of the plan followed.
The tables below give each finding, its fix and the row, bench, fault entry
or test that will cover it.

The failing cases in these tables come from the hand calculations of the
design review and from its short ngspice runs of a simplified core (kit VBIC
devices, spirals as an inductance with series resistance, 150 fF pads, no
extraction). The coverage column says what now judges each case, and where
it cites a figure, it names the run. Of the block, the signal path
``cascode`` with its cells and the bias cell are built, with layout,
schematic, and DRC, LVS and extraction in signoff. The top cell ``lna`` is a
schematic so far, so every row of the specification runs on the schematic of
``lna`` only, and the signal path's own figures after extraction are in
Figures after extraction. A coverage entry marked planned waits for a part that is not
built yet. When you add that part, you should also add the coverage entry
given for it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 1
     - The first plan fed V_B2 from a 10 uA divider with a Thevenin
       resistance of 43 kohm, which Q2's base current (6.7 uA at tt, 17 to
       19 uA at slow_hot) pulls down. V_B2 drops to 1.71 V at tt and 1.36 V
       at slow_hot, and V_CE2 reaches 1.44 to 1.52 V at tt and 1.61 to
       1.69 V at slow_hot. After a re-trim the worst point is ss at 2.625 V
       and 85 C, with 30 mV left to the limit.
     - high
     - V_B2 comes from a stiff divider on VCC_SW that carries 40 to 100 uA
       with a Thevenin resistance of 5 kohm or less. Its ratio is set from
       loaded values. The dc rows are run at both supply ends and both
       temperature ends of every corner.
     - Rows vce, lv_stress and icc of the dc bench, at both supply ends and
       both temperature ends of every corner, met on the schematic of
       ``lna``. The divider draws 94 uA with a Thevenin resistance of
       5 kohm. The highest V_CE is 1.425 V, Q2's at ss, wcs, 2.625 V and
       -40 C (``doc/bias.rst``).
   * - 2
     - In power-down V_B2 and the node between Q1 and Q2 are at 0 V while
       Q2's collector stays at VCC, so V_CE2 is 2.5 to 2.625 V. After EN
       rises, Q2 carries 4 mA at 1.66 V (tt) or 1.85 V (fast_cold) for the
       260 to 290 ns that V_B2 needs to come up. V_CE2 exceeds 1.5 V again
       about 30 ns after EN falls.
     - high
     - The core and every bias circuit are fed from VCC_SW through an
       sg13_hv_pmos switch, and every node of the block falls to 0 V in
       power-down. VCC_SW ramps more slowly than V_B2 settles. Q2 therefore
       acts as a follower, and V_CE2 stays near 0.22 VCC_SW + V_BE.
     - The switch and VSW are built, and rows vce_off and vce_off_ends of
       the pd bench are met on the schematic of ``lna`` (at most 0.4 mV).
       Through both edges without the tone Q2's V_CE peaks at 1.11 V (row
       vce_edges_ends of the wake bench), and with the -30 dBm tone at
       1.31 V (rows vce_wake and vce_wake_ends, finding W1), in the signoff
       run of 2026-12-22 on the present sizing.
   * - 3
     - The first one-shot was a capacitive differentiator. When EN falls it
       drives the precharge gate to -2.5 V while C_zero still holds V_B2 at
       2.1 V. The HV device, rated for 3.3 V, then sees a V_GS of -4.6 to
       -4.8 V for about 90 ns at the end of every burst.
     - high
     - The one-shot is built from HV logic as EN AND NOT delayed EN. It
       swings between 0 V and VCC only.
     - Built: the one-shots PRE and BST are NAND gates on VCC after an
       inverter on VSW, so their outputs swing between 0 V and VCC, and
       each delay node is cleared when VSW falls, so no pulse comes on the
       falling edge. The wake bench's post script fails a run in which a
       one-shot fires twice. Rows lv_stress_wake and lv_stress_wake_ends,
       met on the schematic of ``lna``: at most 0.61 V.
   * - 4
     - In the first plan the planted fault that removes the precharge
       device could not fail. The precharge served the V_B2 divider, whose
       time constant is 0.43 us rather than the 1.5 us assumed. Without
       precharge V_B2 is at 1.86 V 1 us after EN, and the gain error is
       0.014 dB. A divider slow enough for 1.5 us would sag under Q2's base
       current.
     - high
     - The precharge now bridges a node that is slow by design. That node
       is M1's gate behind the low-pass filter of the LV mirror (about
       200 kohm and 10 pF, corner near 80 kHz), which keeps supply steps and
       the flicker noise of M0 out of the gain. Without the switch the core
       current 1 us after enable is near 40% of its final value.
     - Fault entry precharge_removed (fails = "spec:wake"), caught at
       every corner by ``signoff run``: gain errors of 53.0 dB (tt),
       55.4 dB (slow_hot) and 50.0 dB (fast_cold). M1's gate at 39% of
       M0's V_GS is under the LV threshold, so the core carries no current
       at 1 us rather than 40%.
   * - 5
     - Halving the mirror ratio k halves g_m and also R_in = ω_T L_e ("An
       Ultra-Linear LNA for Base Stations", section 4-2-1). S21 then falls
       by about 3.5 dB rather than 6 dB (12.4 to 8.8 dB in a sweep of the
       design review), and S11 rises to -6.5 dB. Where S21 has more than
       about 3.5 dB of margin, the s21 entry is not caught.
     - medium
     - Each faulted copy is run at the three corners before its entry is
       committed. The entry names spec:s11 as a second expected failure.
     - Fault entries mirror_ratio_s21 and mirror_ratio_s11 (k from 2 to 1
       in the sizing file and the bias cell), both caught by ``signoff
       run``. On the faulted copy S21 reads 16.10, 12.19 and 15.90 dB and
       S11 -10.75, -8.14 and -12.61 dB at tt, slow_hot and fast_cold, so
       both rows fail at slow_hot only, by 1.8 and 1.9 dB.
   * - 6
     - I_0 follows VCC_SW - V_GS0 and the rppd sheet resistance, so at
       fast_cold (rppd at 234 ohm/sq, V_GS0 of 0.42 V) the core current is
       1.21 times that at tt. A typical total of 5.45 to 6.0 mA becomes 6.6
       to 7.3 mA there, above the 6 mA row.
     - high
     - The typical core current is about 4.7 mA, and the spread over the
       corners is an input to the sizing. NF and S21 are checked at
       slow_hot, where the current is 0.82 times that at tt.
     - Row icc at both supply ends and both temperature ends of every
       corner, and row icc_mc, met on the schematic of ``lna``: at most
       5.686 mA, and 3.42 to 4.83 mA over the 30 samples. The reference is
       now a PTAT cell (finding 16 and ``doc/bias.rst``). ``howtune size``
       takes the spread from the dc bench through ``spec/lna.toml`` (at
       most 1.394 of tt), keeps the core current at tt under
       (6 - 0.337 - 0.2) mA / 1.394 = 3.92 mA, and predicts S21 and NF at
       slow_hot, where g_m is lowest.
   * - 7
     - With L_g at a Q of 10, which is what a 10 um wide inductor2 on
       TopMetal2 gives, the input stage alone has an NF of 2.58 dB at
       slow_hot before extraction. That is above the 2.5 dB row. With C_t
       near 1.3 pF and a Q of 15 the NF is 0.97 dB at tt and 1.60 dB at
       slow_hot.
     - high
     - The Q of L_g at 85 C enters the sizing with a minimum of 12, which
       takes a trace width of 15 to 20 um. C_t is near 1.3 pF. NF is
       predicted with the devices at the corner temperature and the source
       at 290 K.
     - Row nf (noise bench, source at 290 K), met on the schematic of
       ``lna``: 2.24 dB at slow_hot, 1.47 dB at tt, 0.87 dB at fast_cold,
       highest at 1.98 GHz. The stretch row nf_stretch (1.5 dB) misses at
       slow_hot. CI holds the predicted NF at tt against the bench
       (``scripts/hold_predictions.py``). The spiral model
       (``doc/spirals.rst``) puts the Q of 12 out of reach: GFil.i keeps
       the inductor2 marker under 400 um, and within it the best Q at 85 C
       for 5 to 6 nH is 10.55. The first-cut L_g has 5.02 nH at a Q of 9.7,
       and trace widths of 15 um or more stay under 4.6 nH. ``howtune
       size`` therefore takes a least Q of 9 and chose 6.44 nH at a Q of
       10.8 at 85 C (4 turns of 12.5 um). Its NF at slow_hot is predicted
       at 2.25 dB before extraction, and the NF prediction is held against
       an ngspice noise run at tt within 0.5 dB (``tests/test_hold.py``,
       0.06 dB).
   * - 8
     - The first-order C_t table put S21 3 to 4 dB too high and IIP3 4 to
       6 dB too low. It left out r_e (2.85 ohm per Nx = 10 device), the loss
       of L_d, the pads, and the second-order products at the tone spacing
       and at 2f. Through those products an R_b of 0.5 to 20 kohm moves IIP3
       from 0.0 to -6.0 dBm and NF from 1.80 to 1.35 dB.
     - medium
     - The sizing equations contain r_e, the loss of L_d, the pads, and the
       base and emitter impedances at the tone spacing and at 2f. R_b is a
       sizing variable, and C_ex aims at 1.0 to 1.3 pF. The IIP3 prediction
       is calibrated against one two-tone run.
     - ``tests/test_hold.py`` holds S21, S11, NF and IIP3 of the generated
       schematic at tt against ngspice within 1.5, 3, 0.5 and 3 dB. They
       agreed within 0.17, 0.77, 0.06 and 0.91 dB without a calibration of
       IIP3 (``doc/sizing.rst``). The equations carry r_e, the loss of L_d
       and the pads, and the intercept is solved with the whole network at
       the tone spacing and at 2f. R_b is a search variable, and the search
       chose 1.23 pF for C_ex and 3.4 kohm for R_b.
   * - 9
     - The CI budget did not fit 2 cores, where the plan's own table comes
       to 146 minutes. A tone pair at 1.975 and 1.985 GHz needs a common
       period of 200 ns, and the wake run lasted 2 us.
     - medium
     - The tone pairs lie on a 10 MHz grid (1.71/1.72, 1.84/1.85 and
       1.97/1.98 GHz) with a 100 ns window. The wake run ends 1.05 us after
       the rise, and its enabled reference lasts 100 ns. ``signoff run`` is
       timed under ``taskset -c 0,1`` and the budget is set from that time.
     - The wake run lasts 1.23 us after the rise, because the disable edge
       must be in it (EN falls 1.03 us after it rises and the run ends
       200 ns later), with a 100 ns enabled reference and a run without the
       tone. Each run of the wake bench takes about 85 s on one core.
       ``.ci/run`` took 48 minutes under ``taskset -c 0,1`` and 23 minutes on
       6 cores with the RF benches in; the budget of ``doc/ci.rst`` is set
       from the 2-core run.
   * - 10
     - For a spiral drawn with d = 60 um the kit's deck reports
       d = 84.812 um. An extracted netlist that puts in the lumped model
       with the drawn d cannot match the schematic, and a bare RLC fails as
       an ideal element. If 84.812 um were taken as the inner diameter, a
       5-turn coil would come out at 8.2 nH instead of 6.9 nH, and no bench
       would show it.
     - medium
     - Each spiral stays an instance of the kit's inductor device in both
       netlists, with the deck's w, s, d and nr_r. The model is supplied
       through the [spice] include and converts d back with the deck's
       rule.
     - Built. LVS of lg, le and ld passes, and ``layout/spiral_check.py``
       holds the drawn geometry against both netlists. Reading seven PCells
       with the deck showed that the reported d is the drawn inner
       diameter within 0.07 um. The coil of the finding had asked for
       d = 60 um, under the PCell's least of 84.76 um for that w, s and
       turns, and the PCell drew 84.76 um without a word. The layout code
       now refuses such a request, and the model takes d as the inner
       diameter.
   * - 11
     - In a simplified core with R_stab of 5 to 20 ohm, Rollett K ("An
       Ultra-Linear LNA for Base Stations", section 2-3-2) dropped below 1
       above about 8 GHz.
     - low
     - The stab bench sweeps 10 MHz to 20 GHz, and the stability network
       (R_stab and the damping of L_d) is sized against it.
     - Row k_stretch (stab bench, 10 MHz to 20.7 GHz), met on the
       schematic of ``lna``: K at least 6.58 (fast_cold, 7.08 GHz). The
       bench first found K of -13 at 74 MHz (tt) and -37 at 83 MHz
       (fast_cold): the replica's N R_b made QR look inductive from VB1 and
       rang with Q1's base network. A 0.5 pF MIM across N R_b removed it.

Found sound
-----------

The design review found these parts of the plan in order:

- The LV mirror keeps every LV device within 1.32 V, with M1's drain at
  0.52 to 0.84 V.
- In power-down every LV device sees 0 V.
- The bias starts up through its resistor reference and has no second
  stable state. This was said of the plain reference. The PTAT cell that
  replaced it has a zero-current state, and its start-up had one more with
  its sense node high, which the dc bench found in one mismatch sample. A
  weak pull-down of the sense node (``doc/bias.rst``) removed it.
- Cutting a turn from L_e makes S11 fail, because R_in drops to 15 to
  20 ohm. The fault entry le_cut_turn cuts the one turn of the sized L_e in
  the sizing file and the schematic, and the layout, drawn from the sizing
  file, follows with a short in its place.
- LVS catches a short from Q2's base to its collector. This one is run now,
  as the fault entry q2_base_collector_short, which signoff plants in the
  layout of cascode and which LVS of cascode catches.
- Q1's base settles in about 50 ns and the mirror nodes in nanoseconds. The
  VBIC thermal time constant is 5.5 ns.
- R_b adds about 0.01 to the noise factor.
- The plan's expressions for L_g + L_e, G_m and the collector noise hold, as
  does r_b of 12.1 ohm per Nx = 10 device.
- The base-current compensation of the mirror leaves a residual of about 4% at tt.
- The block needs about 0.45 mm2.

Findings of the review of the bias and enable sections
-------------------------------------------------------

The bias and enable sections of the plan were revised after the sizing, and
two more reviews read them with short ngspice transients on the kit's
models.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 12
     - Charged from I_0 alone while the precharge switch is closed, C_f of
       10 pF needs 192 to 230 ns to reach 0.46 V, the whole one-shot. With
       a VCC_SW ramp of 100 ns the core is at 41 to 54% of its final
       current 1 us after EN rises.
     - high
     - A boost branch adds about nine times I_0 into a device nine times M0
       during the pulse, which starts once VCC_SW is up. C_f may be smaller
       with a larger R_f.
     - C_f is 2 pF with R_f of 1 Mohm. The boost (MBP into MB_1 to MB_9)
       runs during BST and the switch MPC during the longer PRE, which
       starts 1.8 ns or more after VSW is up and lasts 4.7 or more times
       the charge time (rows pulse_lag_ends and pulse_ratio_ends). Rows
       wake and wake_ends, met on the schematic of ``lna`` in ``signoff
       run signoff/lna.toml``: at most 0.041 dB. Row core_wake_ends: at
       least 99.1% of the final core current at 1 us.
   * - 13
     - While M1's gate is still charging, M1 is off and its drain floats to
       1.42 to 1.65 V during the ramp and 1.61 to 1.64 V in DC with the
       reference at zero, against 1.32 V.
     - high
     - An sg13_hv_nmos cascode on M1's drain, with its gate near 1.1 V from a
       stack on the reference.
     - The cascode MC is built, its gate from the stack MCD over MSL. Rows lv_stress_m1_off (M1's gate held at 0 V) and
       lv_stress_ref_off (the reference held at zero current), met on the
       schematic of ``lna`` at every corner and end: at most 0.78 V. Rows
       lv_stress_wake and lv_stress_wake_ends over both edges: at most
       0.61 V, M1's drain just after EN falls (``signoff run
       signoff/lna.toml``).
   * - 14
     - V_B2 lags the VCC_SW ramp through 5 kohm and its bypass, and V_CE2
       peaks at 1.51 to 2.17 V.
     - high
     - The divider is compensated: its bypass is split between VCC_SW and
       ground in the ratio of the lower to the upper resistor.
     - Built: 13 of C_zero's 17 units return to VCC_SW and 4 to ground,
       against a resistor ratio of 0.749. Without the tone V_CE peaks at
       1.46 V through both edges (row vce_edges_ends, ``signoff run
       signoff/lna.toml``). Rows vce_wake and
       vce_wake_ends miss with the tone (finding W1).
   * - 15
     - With V_B2 up and Q1 without current, Q1's collector creeps to
       V_B2 - V_BE2, and V_CE1 reaches 1.50 to 1.60 V.
     - medium
     - A bleed of about 100 kohm from that node to ground.
     - The bleed is a 100 kohm rppd in ``cascode``. Row vce_m1_off holds
       M1's gate at 0 V, so that Q1 carries no current: at most 1.41 V at
       every corner and end, after V_CE1 at tt was lowered to 1.05 V in the
       sizing inputs (it reached 1.47 V at 1.1 V). Its noise adds at most
       0.0003 dB to NF. Through the wake-up V_CE1 peaks at 1.27 V, 7 to
       10 ns after EN rises (``signoff sim signoff/lna.toml wake
       --schematic`` at fast_cold and slow_hot, 2.625 V, -40 C).
   * - 16
     - MP1 also feeds the base current of all N + 1 emitters, so I_C1 =
       N p k I_0 / (1 + (N + 1)/beta), and the core reached 6.11 mA at ff,
       2.625 V and 85 C.
     - medium
     - A beta helper within both voltage limits, or the beta term carried by
       the sizing, with the tt current set so that the highest total stays
       under 6 mA.
     - No helper: an sg13_hv_nmos helper puts QR at 1.52 to 1.71 V at five
       of seven points (``python scripts/bias_study.py``). The sizing
       carries the beta term, and ``tests/test_bias.py`` holds the dc
       bench's I_C1 at tt within 3% of the hand value with it (0.6%) and
       outside 3% without it. Rows icc and icc_mc.
   * - 17
     - A Thevenin resistance of 5 kohm needs at least 85 uA of divider
       current, the PTAT cell with M0 and M1 at least 4 I_0, and the bias
       about 0.35 mA at the hot end. A 1500 um switch drops 64 mV at 7 mA.
     - low
     - Budget revised, and a switch of about 2000 um.
     - The dc bench prints the bias current (0.272 mA at tt, 0.344 mA at
       ff, bcs, 2.625 V and 85 C) and the switch's drop (19.3 mV at 4.16 mA
       at slow_hot, ``doc/bias.rst``). Row icc.

Second review of the plan
-------------------------

The second review of the plan read the plan with the fixes above and found
three more cases. None was simulated. The planned rows are kept in signoff/pending
until the parts they judge are built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - No.
     - Case
     - Severity
     - Planned fix
     - Coverage
     - Status
   * - P1
     - At ss, 2.625 V and 85 C, VCC_SW can be up while Q1 is still off,
       because I_0 of 20 uA takes about 200 ns to charge C_f (10 pF) to the
       gate voltage of M0. Q2 then lifts Q1's collector with almost no
       current. V_BE2 is 0.76 V at 4 mA and falls by 71 mV per decade, so
       V_CE1 = 2.05 V - V_BE2 exceeds 1.5 V below about 4 uA and reaches
       about 1.65 V at 30 nA. At tt, slow_hot and fast_cold, the only points
       where vce_wake runs, the same sum stays at or below about 1.45 V.
     - high
     - A bleed of 100 kohm from Q1's collector to ground (finding 15). The
       wake bench runs vce_peak_v at both supply ends and both temperature
       ends of every corner.
     - Row vce_m1_off holds the DC end of this state: at most 1.41 V.
       Rows vce_wake_ends, wake_ends, lv_stress_wake_ends and
       vce_edges_ends run the wake bench at both supply ends and both
       temperature ends of every corner. The precharge brings Q1's current
       up within some 200 ns, and V_CE1 peaks at 1.27 V (``signoff sim
       signoff/lna.toml wake --schematic`` at fast_cold and slow_hot,
       2.625 V, -40 C).
     - built
   * - P2
     - The pd bench runs at the three corners only, while the leakage of the
       wide HV switch is highest at ff, 2.625 V and 85 C. The ``at`` ranges
       of the specification apply to the enabled dc rows alone. A threshold
       0.1 V lower at ff gives roughly ten times the leakage, so 0.2 uA at
       slow_hot can become 2 uA at ff and 85 C.
     - medium
     - The pd bench runs ioff_ua at both supply ends and both temperature
       ends of every corner, so the HV switches are judged where they leak
       most.
     - Row ioff_ends (pd.ioff_ua at most 1 uA at both supply ends and both
       temperature ends of every corner, a stretch row as ioff_stretch is),
       with vce_off_ends and lv_stress_off_ends for the other power-down
       figures. Met on the schematic of ``lna``: at most 0.024 uA, at ff,
       bcs, 2.625 V and 85 C.
     - built
   * - P3
     - The p1db bench drives one frequency (1.845 GHz), but op1db_stretch
       asks for the lowest OP1dB over the band. The collector load changes
       towards 1.71 and 1.98 GHz and S21 varies by up to 0.8 dB. A block
       with +0.3 dBm at 1.845 GHz and -0.3 dBm at 1.98 GHz would pass
       although it fails.
     - low
     - The p1db bench sweeps input power at 1.71, 1.845 and 1.98 GHz and
       prints the lowest of the three as op1db_dbm.
     - Row op1db_stretch from the p1db bench at the three frequencies, met
       on the schematic of ``lna``: the lowest OP1dB is 4.10 dBm (tt),
       1.04 dBm (slow_hot) and 4.94 dBm (fast_cold), each at 1.98 GHz.
     - built

Found in the wake bench
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Case
     - Severity
     - Fix
     - Coverage
   * - W1
     - The wake bench drives a -30 dBm tone through the whole run, and its
       vce_peak_v counts the tone's swing. The output match presents about
       800 ohm to Q2's collector, so the collector swings by about 0.45 V
       around V_CE2 of 1.3 to 1.4 V, and V_CE2 peaks at 1.66 V (tt),
       1.52 V (slow_hot) and 1.81 V (fast_cold, 2.625 V, -40 C) in the
       signoff run of commit 0f47c3c (1.69, 1.51 and 1.90 V on the
       sizing before the layout allowances). Q1 and
       Q2 share about 2.6 V at 2.625 V, and Q1's V_CE while M1 is still off
       is held at 1.41 V, so no split of the two keeps both under 1.5 V
       with the swing. A smaller collector load would give up S21 at
       slow_hot.
     - high
     - QD, four diode-connected npn13G2 between VSW and R_cc, whose drop
       follows Q2's V_BE, so that V_CE2 = (1 - a) V_SW; the V_B2 divider set
       for Q1's V_CE of 0.72 V at tt; ``howtune size`` holds the highest V_CE
       with the tone at 1.4 V and Q2's V_CE under two tones between 0.15
       and 1.4 V, over every corner and end (Bias cell, Q2's V_CE with
       the tone, with the two designs that missed).
     - Rows vce_wake and vce_wake_ends, met: at most 1.108 V, at fast_cold,
       2.625 V, -40 C (signoff run of 2026-12-23). The safe bench gives the
       input level at which every HBT stays under 1.5 V for the datasheet
       (-19.7 dBm at fast_cold). Row vce_edges_ends: at most 1.064 V.

Case P1 is high because it breaks a binding row. The limit of 1.5 V comes
from BVCEO (SG13G2 Process Specification, section 3.1), and the three
corner points where vce_wake runs do not reach the failing condition. Case P2 concerns a stretch
row, but the error can be a factor of ten, so it is medium. Case P3 also
concerns a stretch row, and its error is a fraction of a decibel, so it is
low.

Review of the change for Q2's V_CE
----------------------------------

One reviewer who had no part in the change read the specification and the
changed plan (QD, the divider for Q1's V_CE of 0.66 V, the two new sizing
constraints) and checked three hazards with hand calculations and short
ngspice runs of its own on the schematic of ``lna``: the headroom at
slow_hot, 2.375 V, 85 C with the tone, the stability of the supply filter
that QD, R_cc and C_dec form with L_d, and V_CE through both edges of EN. It
checked the sizing of that moment, whose R_b of 10.3 kohm came from a search
range that reached 20 kohm. The fix of finding V1 followed, and the
signoff run of 2026-12-22 on the present sizing gives the coverage figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Case
     - Severity
     - Fix
     - Coverage
   * - V1
     - With R_b at 10.3 kohm and N R_b at 515 kohm, VB1 overshoots to
       1.08 V on the wake-up and the core current 1 us after EN rises is
       110.8% (2.625 V) and 111.4% (2.375 V) of its final value at slow_hot,
       -40 C, over row core_wake_ends. The plan holds R_b at 5 kohm or less.
     - high
     - The search's R_b range ends at 5 kohm (4.74 kohm chosen).
     - Row core_wake_ends, met: at least 99.2%. Row wake_ends: at most
       0.041 dB.
   * - V2
     - The core current overshoots during the wake-up (19.5 mA at
       fast_cold, 2.625 V, -40 C with R_b at 10.3 kohm, 12 mA before the
       change), above 6 mA for some 400 ns, and Q2 saturates on the tone's
       troughs in that window. Row icc is a DC row.
     - medium
     - R_b at 5 kohm or less: the peak is 8.3 mA (2.3 times the final
       current) at fast_cold, 2.625 V, -40 C. Not removed: a switch across
       N R_b during BST took it out but left the operating point without
       convergence at some ends (Bias cell, design 2).
     - None. No row or figure judges the peak; it stands in the bias guide
       with its figures.
   * - V3
     - The ip3 bench's two -30 dBm tones took Q2's V_CE to 1.65 V at
       fast_cold.
     - medium
     - The output match loads Q2 harder, Q1's V_CE is 0.72 V, the sizing
       holds the crest at 1.4 V.
     - Row vce_two_tone: 1.264 V.
   * - V4
     - The divider's middle tap, the gate of the start-up pull-down MSD,
       moved from 0.375 to 0.296 of VSW. MSD draws 6.5 nA at slow_hot,
       2.375 V, -40 C (45 nA before). It still pulls SA to 0 V against 8 pA
       of leakage, but a restart after a brown-out would be about 12 times
       slower, and no bench covers a restart.
     - low
     - Proposed, not built: the tap at 0.63 of RD from ground (RD_1 of
       17.34 um, RD_2 of 29.90 um), which the reviewer ran at 43.7 nA with
       V_B2 unchanged.
     - Row vce_ref_off and lv_stress_ref_off hold the reference at zero;
       every one of the 60 mismatch samples of the dc bench started.
   * - V5
     - After EN falls QD blocks, and VD and Q2's collector keep 0.62 to
       0.65 V on C_dec for more than 3 us, so QD's base-emitter junction is
       reverse-biased by 0.6 to 0.7 V in power-down, against the plan's
       every node at 0 V. The pd bench is DC and reads 0.07 mV.
     - low
     - None. A small sg13_hv_nmos from VD to GND on ENB would clear it.
     - None: the wake bench ends 200 ns after EN falls.
   * - V6
     - For 1 to 2 ns after EN rises Q2's base-collector junction is forward
       by up to 0.73 V while VD lags VSW, and after EN falls Q1's is forward
       by 0.85 V. VSW, V_B2 and PG dip to -0.07, -0.04 and -0.28 V.
     - low
     - None needed.
     - None.

Found sound by the review: at slow_hot, 2.375 V, 85 C neither device
saturates with one or two tones (V_CE2 down to 0.51 V, V_CE1 to 0.55 V; S21
17.18 dB, IIP3 -6.74 dBm on the sizing it checked); the supply filter adds no
resonance from 10 MHz to 20 GHz (K at least 5.88, 4.51 with a 1 nH bond wire
on VCC), and a 50 mV step on VCC in 1 ns reaches RFOUT as 1.4 mV that is gone
within 10 ns without ringing; V_CE stays under 1.3 V through both edges with
the tone, and VD and V_B2 lag only downwards at the enable edge. Not checked
by the review: the extracted netlist, mismatch beyond one dc run, a brown-out
restart, and QD's reverse base-emitter voltage against the kit's BVEBO.

Review of the change for the supply current over mismatch
----------------------------------------------------------

One reviewer who had no part in the change read the specification and the
changed plan (four QA against 32 Q8 on a common centroid, the replica as two
npn13G2 with N = 25, MP0 : MP1 = 1 : 6, M0, M1 and MSL at 8/4 um with the
boost devices left at 4/2 um, R_ptat of 4615 ohm) and checked three hazards
with hand calculations and short ngspice runs of its own on the schematic of
``lna``. The hazards were the start-up of the PTAT cell and of the whole bias
at every corner and end and over mismatch, the headroom at slow_hot, 2.375 V,
85 C, and the wake-up with the larger capacitances on the PTAT nodes, on G0
and G1 and on the replica's turnaround. It checked the sizing of that
moment, with I_0 of 11.86 uA and a core current of 3.45 mA at tt. The runs,
all of 2026-12-23, are named below as follows:

- the dc run, ``signoff sim signoff/lna.toml dc --schematic -j 2``, with two
  more draws of its samples by ``--seed 2`` and ``--seed 3``,
- the wake run, ``signoff sim signoff/lna.toml wake --schematic -j 2``, at
  the three corners and the twelve ends,
- the stab run, ``signoff sim signoff/lna.toml stab --schematic -j 2``,
- the headroom run, an operating point of ``lna`` (``ngspice -b``) that
  prints V_DS, V_DSsat and the gate capacitance of every bias device at
  slow_hot, 2.375 V, 85 C and at the cold ends of slow_hot and fast_cold,
- the start-up run, a transient of ``lna`` (``ngspice -b``) from power-down
  without the tone over 1.05 us, with steps of at most 0.5 ns, at the twelve
  ends, nominal and with the kit's mismatch draws of seeds 1 to 30, each held
  against an operating point with the same draws (at fast_cold, 2.625 V,
  85 C these repeat the dc run's 30 samples, 4.494 to 5.770 mA),
- the comparison run, the same transient on the netlist before the change at
  tt and at four ends,
- the trial run, the same transient with MB_1 to MB_9 at 8/4 um at four
  ends.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Case
     - Severity
     - Fix
     - Coverage
   * - M1
     - The boost no longer matches M0. MB_1 to MB_9 stayed at 4/2 um, whose
       threshold lies 39 mV above that of M0 at 8/4 um (0.217 against
       0.178 V at slow_hot, 85 C, headroom run), and the boost already
       drove the gate above its final value before the change. At the end
       of BST M1's gate sits 62 to 88 mV above its final value at every end
       and draw (start-up run), against 32 to 63 mV before the change
       (comparison run). M0 alone pulls G0 and G1 (about 3.3 pF) back down
       during the rest of PRE. PRE therefore lasts only 1.54 to 1.78 times
       the time that M1's gate needs to come within 2% of its final value
       (wake run), against 1.99 to 2.20 before the change (comparison run),
       while the plan sizes PRE at three times the boost's charge time. PRE
       still ends at least 87 ns after the gate has settled, with the gate
       within 0.30 mV of its final value (start-up run).
     - low
     - None in the circuit. With MB_1 to MB_9 at 8/4 um the excess falls to
       33 to 62 mV and PRE lasts 2.02 to 2.23 times the settling, but the
       core current 1 us after EN rises drops by 0.24 to 0.44 points (trial
       run), so that is not proposed. Proposed, not built: the wake bench's
       post script takes the charge time to M1's gate 1 us after EN rises
       rather than to its value at the end of BST.
     - Row pulse_ratio_ends does not see the excess, because it compares
       the gate with its own value at the end of BST. It reads at least
       4.37 (fast_cold, 2.625 V, -40 C). Rows wake_ends and core_wake_ends
       judge the outcome: at most 0.044 dB and at least 99.24% (slow_hot,
       2.625 V, -40 C, wake run).
   * - M2
     - Figures in the guides and in signoff's list of open items were not
       renewed with the change. Bias cell, Supply current still gives the
       run of 2026-12-22 on the sizing before it (5.467 mA at most, 5 of 30
       samples over 6 mA, row icc_mc_ends missed), where the dc run gives
       4.908 mA and 4.49 to 5.77 mA. Bias cell, How the sizing takes the
       bias still gives a core current of 3.875 mA at tt, and Bias cell,
       Wake-up a peak core current of 8.3 mA and a least pulse ratio of 4.6.
       Bias cell, The circuit and Sizing the cascode, Supply current over
       mismatch point to a section Supply current over mismatch of the bias
       guide, which does not exist. Sizing the cascode calls N_Q1 Q1's
       emitters, where ``bias.mismatch_sigma`` takes Q1's devices, which is
       what the kit's area error for each instance needs. The open items of
       wake_ends, vce_wake_ends, lv_stress_wake_ends, core_wake_ends and
       pulse_ratio_ends keep 0.041 dB, 1.305 V, 0.60 V, 99.2% and 4.63,
       against 0.044 dB, 1.245 V, 0.563 V, 99.24% and 4.37 (wake run).
     - low
     - Proposed, not built: renew those figures from runs on the present
       sizing and add or rename the section that the two guides cite.
     - None.

Found sound by the review: the start-up, the headroom and the wake-up. The
PTAT cell keeps a loop gain of 32 / 4 = 8 at zero current, so any current
that the kick leaves grows, and I_0 = 1.018 V_T ln 8 / 4615 ohm = 11.86 uA at
27 C by hand. MSP, a quarter of a mirror unit, pulls SA up with about
I_0 / 4 against 15 nA in MSD (headroom run). Each of the 372 transients of
the start-up run started: I_0 reached 5 uA 15.9 to 36.1 ns after EN rose
(1.0 to 3.4 ns later than before the change at the same points, comparison
run), equalled its operating point at 1 us, and the core current at 1 us was
99.09 to 99.93% of each draw's own. None of the 372 operating points of the
start-up run or of the dc run's 180 samples settled with the cell at zero
current (I_0 at least 7.97 uA, and SA at least 2.35 V in the start-up
run). At slow_hot, 2.375 V, 85 C the headroom run gives V_DS less V_DSsat
of 1.31 V for MP1, 0.175 V for M1, whose drain sits at M0's V_GS of 0.41 V through MCD and MC, 0.81 V
for MC, and 0.64 and 0.71 V for MPA and MDB. The replica's V_CE is 0.79 V,
with its collector 63 mV above its base, Q8's V_CE is 0.56 V, and the switch
drops 17.9 mV at 3.86 mA (32 mV at 7 mA). M1's margin is 0.25 V at slow_hot,
2.375 V, -40 C and 0.19 V at fast_cold, 2.625 V, -40 C. By the headroom
run's gate capacitances (222 fF for M0 and for each M1, 75 fF for each MB,
241 fF for each turnaround PMOS) G0 and G1 carry about 3.3 pF with C_f
against 2.9 pF before, and D0 about 1.7 pF against 1.0 pF. The boost's
10 I_0 charges the 3.3 pF to 0.41 V in about 11 ns by hand, and the wake run
reads 25 to 71 ns against a BST of 103 to 177 ns. Every row of the wake run
is met at every corner and end (gain error at most 0.044 dB, within 1 dB
147 to 237 ns after EN rises, V_CE at most 1.245 V, LV terminal voltage at
most 0.564 V, PRE at least 1.75 ns after VSW is up). The core current
overshoots far less in the wake-up than before the change. At fast_cold,
2.625 V, -40 C it peaks at 3.19 mA in the start-up run, against 7.93 mA
before the change (comparison run), and its peak is at most 1.23 times the
final value at every end and draw. The wake run's highest 2 ns mean of Q1's
current with the tone is 5.24 mA, at fast_cold, 2.625 V, 85 C. Rows icc_mc and icc_mc_ends are met
in the dc run (3.45 to 4.33 mA and 4.49 to 5.77 mA). With the draws of seeds
2 and 3 the 30 samples at fast_cold, 2.625 V, 85 C run from 4.45 to 5.29 mA
and from 4.47 to 5.56 mA. Over the 90 samples the mean is 4.920 mA with a
sigma of 5.51%, and the mean plus three sigma is 5.734 mA. The stab run
gives K of at least 6.85 (fast_cold, 9.6 GHz) with the replica's new
N R_b. Not checked by the review: the bias after extraction and the 6 x 6
square's gradients, which the kit's mismatch model does not place, the
wake bench with the tone over mismatch, mismatch at the corners' own points
in the start-up run, a restart after a brown-out or a short low pulse on EN,
a VCC ramp slower than the switch, the sp, noise and ip3 benches on the
present sizing, and ``signoff run``.

After the review the sizing's spreads were renewed from the dc bench, the
search's score was changed so that no row is missed outright, and NF's
margin was raised to 0.4 dB after the extraction (Sizing the cascode,
sections Sizing inputs and Search; Figures after extraction): the present
sizing takes 3.584 mA at tt, R_ptat of 4438 ohm and I_0 of 12.3 uA, with
the same topology and device counts. The review's own runs were not repeated on it;
signoff's rows cover the wake-up and the supply current there. The figures
of case M2 were renewed on the present sizing in the same change.
