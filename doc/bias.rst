Bias cell
=========

The cell ``bias`` switches the LNA's supply, makes its reference current and
feeds both bases of the cascode. ``howtune size`` writes it as
``xschem/bias.sch`` together with the signal path ``cascode``, because the
replica resistor, R_ptat and the V_B2 divider follow the sizing. The top cell
``lna`` (``xschem/lna.sch``) joins the two.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VCC
     - supply
     - 2.5 V, range 2.375 to 2.625 V
   * - EN
     - in
     - enable, 0 V off, VCC on; raise it only after VCC is within its range
   * - GND
     - supply
     - ground and substrate
   * - VSW
     - out
     - switched supply of the core and of every bias branch
   * - VB1
     - out
     - replica collector, which feeds Q1's base through R_b
   * - VB2
     - out
     - Q2's base, from the divider

The circuit
-----------

An sg13_hv_pmos switch MSW (2000 um, 100 fingers) connects VCC to VSW while
EN is high. Its gate ENB comes from an HV inverter on VCC, so that it swings
between 0 V and VCC. In power-down every node behind the switch falls to 0 V.

The reference is a PTAT cell. Four npn13G2 QA_1 to QA_4 and 32 npn13G2 Q8_1
to Q8_32 (one emitter each) sit under the sg13_hv_pmos mirror MPA and MPB,
and R_ptat is in the emitters of the 32, so I_0 = n_f V_T ln(8) / R_ptat.
The 36 devices are drawn as a square of six by six in four tiles of three
by three, each tile with a QA amid eight Q8, so that the two sides share a
centroid (Supply current over mismatch, below). An sg13_hv_nmos
MDA stands diode-connected under MPA, and MDB, under MPB, takes its gate
from MDA. Both collectors therefore sit near V_BE, the two sides see the same
V_CB, and Q8 cannot float up while the cell carries no current.

The start-up kicks the cell only while it carries no current. MSP, a copy of
the mirror, pulls SA up once the cell runs. The inverter MIP and MIN then
turns MKICK off, which otherwise pulls the PMOS gates down. MSR resets SA
while EN is low. MSD, a long sg13_hv_nmos whose gate sits on the tap of the
V_B2 divider, pulls SA down whenever the cell stops. Without MSD the cell has
a second stable state with SA high, and the dc bench found it in one of 30
mismatch samples. The tap is the middle of RD, at 0.30 of VSW, so MSD
draws 6.5 nA at slow_hot and 27 nA at fast_cold, 2.375 V, -40 C once the
cell runs (an operating point of ``lna`` on the present sizing, the dc bench's
deck of the signoff run of 2026-12-23 with MSD's drain current printed). On an
earlier design the tap sat at 0.375 of VSW, and MSD drew 45 to 187 nA there.
With the reference held at zero it still pulls SA to 0 V, since the leakage
against it is 8 pA or less (on the sizing of 2026-12-22 that first carried
QD), and every run of the dc bench with 30 mismatch samples in the signoff
run of 2026-12-23 on the present sizing started.

MPM copies I_0 into M0, the sg13_lv_nmos diode of the mirror. M0's gate G0
reaches M1's gate G1 through the filter R_f C_f (1 Mohm of rppd and 2 pF of
cap_cmim, 2 us). M1 is k = 2 units of M0, with the sg13_hv_nmos cascode MC
on its drain. MC's gate VCG comes from MPS into the stack MCD over MSL, which
copies MC over M1. M1's drain then sits at M0's V_GS, and the mirror is
exact. While M1's gate is still charging, the cascode holds M1's drain at
0.695 V or less (row lv_stress_m1_off, signoff run of 2026-12-23 on the
present sizing).

The filter's time constant would leave M1 off for microseconds after EN
rises, so a precharge bridges it for the first few hundred nanoseconds. An
HV inverter on VCC, skewed by a long NMOS (MRN, 1/4 um), sets RDY once VSW
is up, and two one-shots follow it, each READY AND NOT delayed READY from an
rppd and cap_cmim delay and a NAND on VCC. PRE (350 ns at tt by hand) closes
MPC, an sg13_hv_nmos switch across R_f, so that M1's gate follows M0's.
BST (150 ns) closes MBT and MBD, which add the boost: MBP, one short
sg13_hv_pmos of nine times the PTAT units' W/L on PG, sources about 9 I_0
into MB_1 to MB_9 beside M0, nine devices of 4/2 um, M0's W/L at half its
8/4 um. C_f then reaches M0's gate
voltage in tens of nanoseconds. BST ends well before PRE, so M0 alone sets
the gate that C_f keeps, and the boost's ratio need not be exact. MBP is a
single short device rather than nine PTAT units, because nine more gates on
PG slowed the PTAT cell's start by tens of nanoseconds and their kick at
the end of the boost moved M1's gate by 6 mV (4% of the core current).
Every gate of the one-shots swings between 0 V and VCC. When VSW falls, RDYB
clears both delay nodes at once (MPRE_CLR, MBST_CLR), so no pulse comes on
the falling edge, and a new burst finds them empty.

The turnaround MP0 : MP1 = 1 : p with p = 6 feeds the replica QR_1 and QR_2,
two npn13G2 of one emitter each with their terminals joined. Q1 holds
10 x 5 = 50 such emitters, N = 25 times the replica's two, and the
replica's base has N R_b in series (25 rppd segments of R_b's own
geometry), so the drops in the base resistors cancel. MP1 also feeds the
base current of Q1 and of the replica, so

   I_C1 = N p k I_0 / (1 + (N + 1) / beta).

The V_B2 divider RT over RD (8129 and 12991 ohm) runs from VSW with a Thevenin
resistance of 5 kohm and about 118 uA at 2.5 V. Its ratio, 0.6151, is set from
the loaded value, V_B2 = V_CE1 + V_BE2 under Q2's base current, for Q1's V_CE
of 0.72 V at tt (``vce_q1`` in ``spec/lna.toml``). The divider is compensated
by C_zero in the signal path. 10 of C_zero's 17 units return to VCC and 7 to
GND, in the ratio of RD to RT, so V_B2 follows VSW at every instant of its
ramp while the RF bypass stays 10 pF.

Q2's collector is fed from VSW through QD, four npn13G2 of Nx = 10 in the
signal path, each diode-connected, and then R_cc (30 ohm) to L_d's supply end,
which C_dec bypasses. QD has Q2's device count and carries Q2's current, so its
drop follows Q2's V_BE over current and temperature, and

   V_CE2 = V_SW - V_QD - I (R_cc + R_Ld) - V_B2 + V_BE2 = (1 - a) V_SW - I (R_cc + R_Ld) + I_B2 R_th,

with a the divider's ratio. V_CE2 is therefore set by the divider and the
supply alone. It runs from 0.78 to 0.94 V over every corner and end (0.86 V
at tt), while the PTAT core current I_C1 runs from 2.50 to 4.66 mA (the dc
bench in the signoff run of 2026-12-23 on the present sizing, and at tt
itself a run of ``signoff sim`` of the same day). Why it is built so is in
Q2's V_CE with the tone, below.

The bleed of the plan is a 100 kohm rppd from the node between Q1 and Q2 to
ground, placed in ``cascode`` beside that node. It holds Q1's V_CE at or
under 1.06 V while M1 is still off (row vce_m1_off, signoff run of
2026-12-23 on the present sizing). The sizing's equations carry its noise,
which raised NF by at most 0.0003 dB at any corner on the sizing of
2026-12-21.

No beta helper is drawn. A follower that supplies the base currents sits
between QR's collector and VB1, so QR's V_CE becomes V_BE plus the
follower's V_GS. With an sg13_hv_nmos follower QR reached 1.52 to 1.71 V at
five of seven points (Reference compared, below, on the sizing of
2026-12-21), above the 1.5 V of the vce rows. The sizing carries the beta
term instead.

Sizes and hand values
---------------------

The sizes below are those of ``spec/cascode_sizing.toml``, as
``howtune size cascode --band 1.71e9,1.98e9 --spec spec/lna.toml`` writes
them. ``tests/test_bias.py`` runs the dc bench at tt on the schematic of
``lna`` and compares it with these hand values (the figures of its run of
2026-12-23 on the present sizing).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand value
     - dc bench, tt
   * - I_0 = 1.018 V_T ln(8) / R_ptat, R_ptat 4438 ohm (rppd 1 x 17.00 um)
     - 12.34 uA
     - 12.35 uA (the four QA's collectors)
   * - I_C1 = N p k I_0 / (1 + 26 / 798), with the bench's I_0
     - 3.589 mA
     - 3.525 mA
   * - I_C1 without the beta term
     - 3.706 mA
     - 3.525 mA
   * - V_B2 = V_SW R_D / (R_T + R_D) - I_B2 R_th, with the bench's V_SW and I_C1
     - 1.508 V
     - 1.508 V

The tolerances of the test are 3% on the currents and 10 mV on V_B2. A
factor of 2 in any term fails them. The beta term is 3.3% with N = 25, so
the check that the bench differs from I_C1 without it by more than 3%
passes by a small step (4.9%).

Reference compared
------------------

``python scripts/bias_study.py`` runs the operating point of ``lna`` at the
three corners and at the crossings with three bias variants: the PTAT cell as
drawn, a plain reference (an rppd R_ref from VSW into M0, 147 kohm, set for
the same I_C1 at tt by a bisection of 10 steps), and the PTAT cell with an
sg13_hv_nmos beta helper. Its output of one run on the sizing of 2026-12-21
(one QA against eight Q8, R_ptat 3952 ohm, no QD), which was not run again
on later sizings:

.. list-table::
   :header-rows: 1

   * - Point
     - MOS
     - HBT, rppd, MIM
     - VCC (V)
     - T (C)
     - PTAT I_C1 / tt
     - PTAT g_m / tt
     - PTAT I_CC (mA)
     - Plain I_C1 / tt
     - Plain g_m / tt
     - Plain I_CC (mA)
   * - tt
     - tt
     - typ
     - 2.5
     - 27
     - 1.000
     - 1.000
     - 4.182
     - 1.000
     - 1.000
     - 4.182
   * - slow_hot
     - ss
     - wcs
     - 2.375
     - 85
     - 0.995
     - 0.826
     - 4.157
     - 0.782
     - 0.654
     - 3.299
   * - fast_cold
     - ff
     - bcs
     - 2.625
     - -40
     - 0.902
     - 1.177
     - 3.796
     - 1.230
     - 1.588
     - 5.118
   * - slow and cold
     - ss
     - wcs
     - 2.375
     - -40
     - 0.707
     - 0.929
     - 2.973
     - 0.842
     - 1.102
     - 3.518
   * - slow and hot, high supply
     - ss
     - wcs
     - 2.625
     - 85
     - 1.005
     - 0.834
     - 4.208
     - 0.881
     - 0.734
     - 3.706
   * - fast and hot, high supply
     - ff
     - bcs
     - 2.625
     - 85
     - 1.366
     - 1.121
     - 5.686
     - 1.227
     - 1.011
     - 5.126
   * - fast and hot, low supply
     - ff
     - bcs
     - 2.375
     - 85
     - 1.327
     - 1.091
     - 5.519
     - 1.074
     - 0.890
     - 4.500

The plain reference spreads I_C1 less (1.57 from least to most, against 1.93)
but g_m far more (2.43 against 1.43). At slow_hot it leaves g_m at 0.654 of
tt, where the PTAT cell keeps 0.826. Gain, NF and the real part of the input
impedance follow g_m, so the PTAT cell is kept. Its price is the supply
current at ff, bcs, 85 C and 2.625 V, which was 5.686 mA against 5.126 mA
in that run.

The beta helper's run on that sizing gave QR's V_CE as 1.556 V at tt, 1.625 V
at slow_hot, 1.521 V at fast_cold, 1.710 V slow and cold, 1.621 V slow and hot
at high supply, 1.388 and 1.394 V fast and hot. It also took I_C1 at tt 20%
below the PTAT cell's, because QR's base current collapses at that V_CE.

Operating point
---------------

The dc bench (``benches/dc.sp``) prints the operating point with its
figures. ``signoff sim signoff/lna.toml dc --schematic --samples 0 --corner
CORNER --at vdd=V --at temp=T`` gives one point.

.. list-table::
   :header-rows: 1

   * - Point
     - Q2 collector (V)
     - V_B2 (V)
     - V_BE1 (V)
     - V_CE1 (V)
     - V_CE2 (V)
     - I_C1 (mA)
     - I_CC (mA)
     - Switch drop (mV)
   * - tt, 2.5 V, 27 C
     - 1.584
     - 1.508
     - 0.780
     - 0.720
     - 0.862
     - 3.525
     - 3.873
     - 12.9
   * - slow_hot, 2.375 V, 85 C
     - 1.486
     - 1.385
     - 0.731
     - 0.645
     - 0.839
     - 3.668
     - 4.012
     - 18.6
   * - fast_cold, 2.625 V, -40 C
     - 1.681
     - 1.605
     - 0.837
     - 0.762
     - 0.918
     - 3.091
     - 3.431
     - 8.0
   * - ss, wcs, 2.625 V, 85 C
     - 1.736
     - 1.539
     - 0.731
     - 0.799
     - 0.935
     - 3.684
     - 4.041
     - 17.6

The switch drops 18.6 mV at 4.01 mA at slow_hot, which is 32 mV at 7 mA.
These points are of the present sizing. The row of tt is a run of ``signoff
sim signoff/lna.toml dc --schematic --samples 0 --corner tt --at vdd=2.5 --at
temp=27`` of 2026-12-23, and the other three are the dc bench's points in the
signoff run of 2026-12-23. Q1's V_CE is lowest at -40 C and 2.375 V, 0.59 V
at slow_hot, where its V_BE is 0.84 V, so its base-collector junction is
forward by 0.26 V there. It stays out of saturation even so, and the sp,
noise and ip3 benches meet their rows at the three corners in the same
signoff run.

Supply current
--------------

``signoff run signoff/lna.toml`` runs the rows icc, vce and lv_stress at
both supply ends and both temperature ends of every corner, icc_mc with 30
mismatch samples at tt, and icc_mc_ends with 30 samples at fast_cold, 2.625 V
and 85 C. The figures of the ends below are those of the signoff run of
2026-12-23 on the present sizing.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.375 V, -40 C
     - 2.625 V, -40 C
     - 2.375 V, 85 C
     - 2.625 V, 85 C
   * - tt
     - 3.054 mA
     - 3.089 mA
     - 4.522 mA
     - 4.557 mA
   * - slow_hot (ss, wcs)
     - 2.761 mA
     - 2.790 mA
     - 4.012 mA
     - 4.041 mA
   * - fast_cold (ff, bcs)
     - 3.389 mA
     - 3.431 mA
     - 5.059 mA
     - 5.104 mA

The highest is 5.104 mA, at ff, bcs, 2.625 V and 85 C. In the same run the
30 samples of row icc_mc run from 3.53 to 4.39 mA at tt, and the 30 samples of
row icc_mc_ends from 4.59 to 5.86 mA at fast_cold, 2.625 V and 85 C, so both
rows are met. The run of 300 samples, ``signoff sim studies/mismatch.toml dc
--schematic --samples 300 -j 3`` of 2026-12-23, was made on the sizing before
Q1's V_CE went to 0.72 V (core current 3.580 mA at tt) and was not run again.
It gave 3.20 to 4.52 mA at tt and 4.16 to 6.02 mA at fast_cold, 2.625 V and
85 C, where one of the 300 (sample 223, 6.020 mA) was over 6 mA (Supply
current over mismatch, below).

Powered down, the block draws 0.024 uA at ff, bcs, 2.625 V and 85 C, the
worst of the twelve ends (the same signoff run).

Supply current over mismatch
----------------------------

Row icc_mc_ends asks for at most 6 mA in each of 30 mismatch samples at
fast_cold, 2.625 V and 85 C. On the design of commit 1376fc5, before the
present PTAT cell and replica (one QA against eight Q8, one replica device
with N = 50, p = 3, and a core current of 3.875 mA at tt), 5 of those 30
samples were over 6 mA (4.81 to 6.31 mA, the first 30 of the 300-sample run
below). The kit's mismatch libraries give each npn13G2 instance its own area
error of 10% (one sigma), whatever its Nx, and each MOS device a threshold
offset of A / sqrt(W L) with A of 3.9 mV um (sg13_lv_nmos), 7 mV um
(sg13_hv_nmos) and 4.5 mV um (sg13_hv_pmos); rppd has a sheet error of 1.5%.

Contribution of each group
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python scripts/mismatch_study.py --point tt --samples 300`` runs the dc
bench on the schematic of ``lna`` at tt with mismatch on one matched group
of the bias chain at a time (``mm_ok=0`` on every other kit device, the same
seeds 1 to 300 in every group), then on every device outside the groups
(rest), then on every device (all), and gives each group's variance of the
supply current as a share of the full run's. For the two largest groups it
also works out a hand figure: the kit's offset sigma of the group's two
sides, times the sensitivity dI_CC/dV from a dc sweep of +-1 mV in a source
common to one side's emitters or sources. It fails when the hand figure is
more than a factor of 1.5 from the simulated sigma either way, or when the
shares do not add up to the full run's variance within 20%.

Its run of 2026-12-23 (3000 runs) was made on a sizing that was not
committed, with the present devices and counts and the core current at
3.529 mA at tt (3.584 mA on the present sizing, Sizing the cascode, The
chosen sizing); it was not run again:

.. list-table::
   :header-rows: 1

   * - Group
     - sigma of I_CC
     - Share
     - Hand
     - Hand / simulated
   * - replica: QR_1 and QR_2 against Q1's five devices
     - 0.1473 mA
     - 64.1%
     - 0.1430 mA
     - 0.971
   * - PTAT cell: the four QA against the 32 Q8
     - 0.0869 mA
     - 22.3%
     - 0.0914 mA
     - 1.051
   * - M0 against M1
     - 0.0298 mA
     - 2.6%
     -
     -
   * - PTAT cell: MPA against MPB
     - 0.0265 mA
     - 2.1%
     -
     -
   * - MPM against the PTAT mirror
     - 0.0166 mA
     - 0.8%
     -
     -
   * - R_ptat, N R_b and R_b
     - 0.0161 mA
     - 0.8%
     -
     -
   * - MP0 against MP1
     - 0.0146 mA
     - 0.6%
     -
     -
   * - every other device
     - 0.0017 mA
     - 0.0%
     -
     -
   * - PTAT cell: MDA against MDB
     - 0.0000 mA
     - 0.0%
     -
     -
   * - every device (the full run)
     - 0.1839 mA (4.81% of 3.826 mA)
     - 100%
     -
     -

The shares add up to 93.4% of the full run's variance. The hand figures:
the replica's offset sigma is n V_T sigma_a sqrt(1/2 + 1/5) = 2.203 mV (two
replica devices, five Q1 devices), and the sweep gives 0.0649 mA/mV; the PTAT
pair's is n V_T sigma_a sqrt(1/4 + 1/32) = 1.396 mV, at 0.0655 mA/mV. The
MOS groups have no hand figure, since none is among the two largest.

The same study of the design of commit 1376fc5 (``--netlist`` of that
design's ``lna``, 100 samples, run of 2026-12-23) gave 0.2933 mA in all
(7.11% of 4.123 mA), 48.5% for the PTAT pair (one QA against eight Q8; hand
figure 0.972 of the simulated sigma, offset sigma 2.793 mV), 42.7% for the
replica (one device against five; 1.025, 2.884 mV), 4.6% for M0 against M1
(4/2 um units then) and under 1% for each other group; the shares add up to
97.6%.

A trial with nine QA against 72 Q8 (not kept, below) gave, with 200
samples, 0.2097 mA (5.40%) in all, 50.8% for the replica and 17.5% for the
PTAT pair, with hand figures at 0.968 and 1.063 of the simulated sigmas, but
its shares added up to only 73.8% of the full run's variance, outside the
20%. The cause was not found; the run of the 3.529 mA sizing above adds up
to 93.4%.

What was changed
~~~~~~~~~~~~~~~~

On the design of commit 1376fc5 the PTAT pair and the replica set 91% of
the variance (48.5% and 42.7%) and M0 against M1 the next 4.6%, so those
three were enlarged, and the sizing was given the spread as a constraint
(Sizing the cascode, section Supply current over mismatch). With the present
devices the replica sets 64%, the PTAT pair 22% and M0 against M1 2.6% (the
study above, on the 3.529 mA sizing). The table compares the design of commit
0a36c05 with that of commit 1376fc5 (in brackets).

.. list-table::
   :header-rows: 1

   * - Change
     - Area of the devices' cells
     - Bias current at tt
   * - PTAT cell: four QA against 32 Q8 (one QA against eight before), in a
       common-centroid square of four tiles, each a QA amid eight Q8; the
       ratio stays 8, so I_0 = n V_T ln 8 / R_ptat
     - +27 npn13G2 cells, +1286 um2
     - none of its own; I_0 is set by R_ptat for the core current
   * - replica: two npn13G2 (one before), N = 25 (50), N R_b of 25 segments
       (50), and the turnaround p = 6 (3) to keep I_C1 = N p k I_0
     - +1 npn13G2 cell (+48 um2), three more MP units (+669 um2), RN
       -713 um2
     - MP1 feeds p k I_0 into the replica: 148.1 uA against 82.9 uA,
       +65.2 uA
   * - M0, M1 and MSL of 8/4 um (4/2 um), the same W/L; the boost keeps 4/2
     - +202 um2
     - none
   * - the sizing's mismatch bound: the core current at tt 3.580 mA on the
       sizing of commit 0a36c05 (3.875 mA), R_ptat 4443 ohm (3985 ohm)
     - none
     - I_0 12.34 uA (13.82 uA) in each of the six I_0 branches (the PTAT
       cell's two, MPM with M0, M1's two on MP0, and MPS), -8.9 uA

The split into branches comes from an ngspice operating point of the dc
bench at tt (``show`` of each device's drain current) on the 3.529 mA
sizing, where MP1 carried 12 I_0 and each of the six other branches I_0 or
2 I_0 as listed; the figures above take the dc bench's I_0 on the sizing of
commit 0a36c05 (12.34 uA) and of 1376fc5 (13.82 uA). The bias cell drew
0.349 mA at tt on the sizing of 0a36c05 against 0.292 mA on 1376fc5 (dc
bench, 2026-12-23), +57 uA, which the two lines account for (+65.2 - 8.9
= +56.3 uA). On the present sizing it draws 0.348 mA at tt, with I_0 at
12.35 uA (a run of ``signoff sim`` of 2026-12-23).
The cell's outline grew from 165.4 x 353.5 um (58,446 um2) to
156.9 x 394.4 um (61,891 um2), +5.9%. The device areas are the outlines of
the devices' own cells in the GDS, without their wiring.

A trial with nine QA against 72 Q8 (sigma 5.40% at tt, above) failed the
operating point at fast_cold, 2.625 V, 85 C in 7 of 300 mismatch samples of
the dc bench (no convergence through gmin and source stepping, with gmin,
KLU or nodeset options tried), where four QA failed in none of 300, so four
were kept. The boost devices stay at 4/2 um: they then start 39 mV above M0's
threshold (design review, the change for the supply current over mismatch,
case M1).

Before and after, 300 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``studies/mismatch.toml`` includes ``signoff/lna.toml`` and adds rows with
samples at the corners where each figure is worst: S21 and NF at slow_hot
(2.375 V, 85 C), IIP3 at fast_cold and the supply current at slow_hot. Run
outside CI with ``signoff sim studies/mismatch.toml dc --schematic --samples
300``, ``... sp noise --schematic --samples 300`` and ``... ip3 --schematic
--samples 16`` (``studies/runs.sh``), on 2026-12-23: before on commit
1376fc5, after on the design of commit 0a36c05 (core current 3.580 mA and
Q1's V_CE 0.66 V at tt), the sizing before Q1's V_CE went to 0.72 V. They
were not run again on the present sizing. The samples use seeds 1 to N, the
same in both. The runs after add ``gmin=1e-15`` to every deck, as
``signoff/lna.toml`` now does; those before have ngspice's default.

.. list-table::
   :header-rows: 1

   * - Figure, samples
     - Before (1376fc5)
     - After (0a36c05)
   * - supply current at fast_cold, 2.625 V, 85 C, 300
     - 4.43 to 6.50 mA, sigma 0.422 mA (7.7%), 31 over 6 mA
     - 4.16 to 6.02 mA, sigma 0.297 mA (5.8%), one over 6 mA (6.020 mA)
   * - supply current at slow_hot, 2.375 V, 85 C, 300
     - 3.48 to 4.72 mA, sigma 0.247 mA (6.0%), none over 6 mA
     - 3.54 to 4.49 mA, sigma 0.163 mA (4.1%), none over 6 mA
   * - supply current at tt, 300
     - 3.39 to 4.83 mA, sigma 0.304 mA (7.4%)
     - 3.20 to 4.52 mA, sigma 0.210 mA (5.4%)
   * - S21 at slow_hot, lowest over the band, 300
     - 16.45 to 17.96 dB, sigma 0.30 dB
     - 16.31 to 17.47 dB, sigma 0.20 dB
   * - NF at slow_hot, highest over the band, 300
     - 2.12 to 2.22 dB, sigma 0.020 dB, in 299: sample 233 found no
       operating point
     - 2.21 to 2.33 dB, sigma 0.019 dB
   * - S21 at tt, lowest over the band, 300 (row s21_mc)
     - 17.59 to 19.29 dB, sigma 0.34 dB
     - 16.82 to 18.43 dB, sigma 0.25 dB
   * - IIP3 at fast_cold, lowest of three pairs, 16
     - -9.07 to -6.06 dBm, sigma 0.95 dB; nominal -7.87 dBm
     - -8.71 to -6.91 dBm, sigma 0.58 dB; nominal -7.74 dBm

Before, the nominal IIP3 less three sigma was -10.71 dBm, under the row's
-10 dBm; after, it is -9.47 dBm, 0.53 dB above it. The nominal figures are
the corner's own run in the same command. NF at slow_hot moves with the lower
core current: its highest sample rose from 2.22 to 2.33 dB, 0.17 dB inside its
row, and S21's lowest there fell from 16.45 to 16.31 dB.

Against the prediction
~~~~~~~~~~~~~~~~~~~~~~

The sizing predicts a sigma of 5.28% of the supply current from the device
counts and R_b (``bias.mismatch_sigma``, with the rest of 2.8% fitted on the
trial with nine QA), on the present sizing as on that of commit 0a36c05. The
300 samples at tt on the sizing of 0a36c05 give 5.44%, 3.0% above the
prediction. ``tests/test_mismatch_study.py`` reads the committed fixture of
that run (``tests/fixtures/icc_mc_tt_300.csv``) and holds the two within
20%. At fast_cold, 2.625 V, 85 C the 300 samples give 5.82% (0.297 mA of
5.097 mA), 7% more than at tt, where the sizing takes the sigma of tt for
every corner; the sizing's nominal plus three sigma there, 5.983 mA, lies
under the highest of the 300 samples (6.020 mA). The tail of one sample in
300 past 6 mA is what remains of the 31 on commit 1376fc5. On the present
sizing the nominal plus three sigma is 5.989 mA (printout of ``howtune size``
of 2026-12-23).

On the 3.529 mA sizing (the same devices and counts) the same 300-sample run
gave 4.81% at tt and 5.15% at fast_cold, 2.625 V, 85 C, with none of the 300
over 6 mA (4.45 to 5.89 mA). The netlist of the sizing of 0a36c05 has one
MIM unit fewer in C_ex than the 3.529 mA sizing's, which may shift the kit's
random draws of the devices after it, so that the same seeds draw other
samples. The difference of 13% in sigma at tt, about three standard errors
of a 300-sample sigma, was not looked into further.

How the sizing takes the bias
-----------------------------

``spec/lna.toml`` holds what the sizing needs from the dc bench: the bias
current where the total is highest (0.432 mA), the spread of I_C1 against tt
at each corner (slow_hot 1.041, fast_cold 0.876), and its largest value over
every corner and end (1.322, at ff, bcs, 2.625 V and 85 C). These come from
``signoff sim signoff/lna.toml dc --schematic`` on an earlier sizing with the
present bias devices (core current 3.448 mA at tt), on 2026-12-23. On the
present sizing the same bench gives a bias current of 0.348 mA at tt and
0.441 mA at ff, bcs, 2.625 V and 85 C, and I_C1 of 3.525 mA at tt, 3.668 mA
at slow_hot (1.041), 3.091 mA at fast_cold (0.877) and 4.663 mA at ff, bcs,
2.625 V and 85 C (1.323), in the signoff run of 2026-12-23 and, at tt, in a
run of ``signoff sim`` of the same day. The switch drop at tt (14 mV in
``[bias]``, 12.9 mV on the bench) sets the divider.

``howtune size`` keeps the core current at tt under (6 - 0.432) mA / 1.322
= 4.212 mA, and holds the supply current at fast_cold, 2.625 V and 85 C plus
three predicted sigmas of mismatch under 6 mA less 0.05 mA, or as near as
the other rows allow. It chose 3.584 mA, with R_ptat of 4438 ohm and I_0 of
12.34 uA. It prints g_m against tt at each corner from the spread and the
temperature (slow_hot 0.872, fast_cold 1.128) and sizes S21 and NF at
slow_hot, where g_m is lowest. At the supply and temperature ends it takes
the core current from each corner's spread by the PTAT law: V_T over
R_ptat's body, and the replica's beta term (``tests/test_operating_point.py``
holds it within 5% of the dc bench at all 13 points). Its predictions
before extraction, from its printout of 2026-12-23 on the present sizing:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_hot
     - fast_cold
   * - S21 (at least 14 dB)
     - 17.82 dB
     - 15.72 dB
     - 19.87 dB
   * - NF (at most 2.5 dB)
     - 1.54 dB
     - 2.30 dB
     - 0.93 dB
   * - S11 (at most -10 dB)
     - -20.01 dB
     - -14.07 dB
     - -14.47 dB
   * - IIP3 (at least -10 dBm)
     - -6.53 dBm
     - -6.02 dBm
     - -8.01 dBm
   * - V_CE with the tone, highest of the corner and its ends
       (at most 1.5 V, held at 1.4 V)
     - 1.07 V
     - 1.05 V
     - 1.10 V
   * - Q2's V_CE at the crest of two -30 dBm tones, highest of the corner and
       its ends (at most 1.5 V, held at 1.4 V)
     - 1.24 V
     - 1.20 V
     - 1.29 V
   * - Q2's V_CE at the trough of two -30 dBm tones, least of the corner and
       its ends (at least 0.15 V)
     - 0.51 V
     - 0.57 V
     - 0.44 V
   * - at the core current less three sigma: S21, NF at slow_hot; IIP3 at
       fast_cold
     -
     - 14.83 dB, 2.39 dB
     - -9.69 dBm

Held states
-----------

Two more benches hold a state of the wake-up in DC. ``benches/m1_off.sp``
holds M1's gate at 0 V, as while R_f C_f charges, and ``benches/ref_off.sp``
holds the PMOS gates of the PTAT cell at VSW, so that the reference carries
no current. The project's rows lv_stress_m1_off, vce_m1_off,
lv_stress_ref_off and vce_ref_off judge them at both supply ends and both
temperature ends of every corner. In the signoff run of 2026-12-23 on the
present sizing, M1's drain stays at or under 0.695 V (slow_hot, 2.625 V,
-40 C), and the highest HBT V_CE is Q1's, 1.060 V with M1's gate held
(slow_hot, 2.625 V, 85 C) and 1.079 V with the reference held (fast_cold,
2.625 V, 85 C), because the bleed then carries Q2's whole current. Which
device peaks was read from the two benches' decks of that run, run again
with each HBT's V_CE printed.

Wake-up
-------

The wake-up figures hold when EN rises after VCC has settled. With EN tied to
VCC, or raised with it, the gain is not within 1 dB of its final value 1 us
later at -40 C.

``benches/wake.sp`` starts the block powered down with every node at 0 V,
raises EN at 20 ns and drops it 1.03 us later, and ends the run 200 ns after
that. A -30 dBm tone at 1.845 GHz drives RFIN through 50 ohm, and both ports
carry 150 fF pads. A second run starts enabled and lasts 100 ns, and a third
repeats the first without the tone. The post script ``benches/wake.py``
fits the tone's amplitude, with an offset and a drift, to the output in the
20 ns window 1 us after EN rises and in the last 20 ns of the enabled run.
Their ratio in dB is gain_error_db, and the mean Q1 collector current in the
same windows gives core_pct. It also prints the time at which a sliding
window of ten periods first comes within 1 dB (wake_ns), and the timing of
the one-shots. vce_peak_v and lv_peak_v are the highest HBT V_CE and sg13_lv
terminal voltage over the whole first run. vce_edges_v and lv_edges_v are
the same over the run without the tone.

.. list-table:: Rows of the wake bench
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - wake, wake_ends
     - gain_error_db
     - at most 1 dB
     - specification; project's ends
   * - vce_wake, vce_wake_ends
     - vce_peak_v
     - at most 1.5 V
     - specification; project's ends
   * - lv_stress_wake, lv_stress_wake_ends
     - lv_peak_v
     - at most 1.32 V
     - specification; project's ends
   * - vce_edges_ends, lv_stress_edges_ends
     - vce_edges_v, lv_edges_v
     - 1.5 V, 1.32 V
     - project's ends
   * - core_wake_ends
     - core_pct
     - 90 to 110%
     - project's ends
   * - pulse_lag_ends
     - pulse_lag_ns, PRE's start after VSW reaches 90%
     - at least 0 ns
     - project's ends
   * - pulse_ratio_ends
     - pulse_ratio, PRE's length over the time for M1's gate to settle
       within 2% of its value at the end of BST
     - at least 3
     - project's ends

The project's ends are both supply ends and both temperature ends of every
corner. Figures of ``signoff run signoff/lna.toml`` on the schematic of
``lna``, run of 2026-12-23 on the present sizing (the worst of the four ends
at each corner, then the corner's own point):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - gain error, ends
     - 0.039 dB
     - 0.043 dB
     - 0.035 dB
   * - core current at 1 us, least of the ends
     - 99.3%
     - 99.2%
     - 99.3%
   * - within 1 dB after, latest of the ends
     - 203 ns
     - 235 ns
     - 169 ns
   * - V_CE with the tone, ends
     - 1.087 V
     - 1.068 V
     - 1.108 V
   * - V_CE with the tone, corner's point
     - 1.010 V
     - 0.973 V
     - 1.108 V
   * - V_CE without the tone, ends
     - 1.059 V
     - 1.061 V
     - 1.064 V
   * - LV terminal voltage, ends, without the tone (the higher)
     - 0.540 V
     - 0.562 V
     - 0.520 V
   * - PRE, corner's point
     - 316 ns
     - 403 ns
     - 239 ns
   * - BST, corner's point
     - 137 ns
     - 177 ns
     - 103 ns
   * - pulse ratio, least of the ends
     - 5.4
     - 5.4
     - 4.5
   * - PRE after VSW is up, least of the ends
     - 1.9 ns
     - 2.1 ns
     - 1.8 ns

The core current 1 us after EN rises is within 1% of its final value at every
corner and end, and the gain within 0.05 dB. The wake-up itself takes 147 to
235 ns. VSW is up 2.6 to 4.6 ns after EN (supply_up_ns of the same run). On
the sizing before QD (2026-12-22), the PTAT cell ran some 30 ns later and M1's
gate was charged by 60 to 80 ns, and the rest of the wake-up is Q1's base
network settling from the replica. The one-shots track their rppd and MIM, so
PRE runs from 239 ns (fast_cold) to 403 ns (slow_hot).

While Q1's base network charges through R_b, the replica's collector VB1
rises above its final value, and the charge that the MIM across N R_b
takes then decays only with N R_b times that MIM. The core current therefore
overshoots during the wake-up and settles from above. On the run without the
tone it peaks at 5.32 mA (1.13 times its final value) about 190 ns after EN
rises at fast_cold, 2.625 V, 85 C, and at 1.19 times its final value at
slow_hot, 2.625 V, 85 C, the largest ratio of the fifteen points. These are
the mean over 2 ns of Q1's collector current against the final value that
``benches/wake.py`` takes, from the wake bench's decks of the signoff run of
2026-12-23 on the present sizing, run again to keep their waveforms. With
one replica device and N R_b of 50 segments it peaked at 8.3 mA, 2.3 times,
at fast_cold, 2.625 V, -40 C (a run of 2026-12-22 on the design before the
present PTAT cell and replica). No row judges that peak. It is why R_b is
held at 5 kohm or less: at 10.3 kohm, which the search chose when its range
went to 20 kohm, the core current peaked at 19 mA at fast_cold and was still
11% over its final value 1 us after EN rose at slow_hot, 2.375 V, -40 C,
where row core_wake_ends allows 10%.

``tests/test_wake_bench.py`` runs the bench at tt and finds both amplitudes
again by an FFT of 37 whole periods (its run on the sizing before QD), resampled by a cubic spline: 111.880
and 112.251 mV against 111.870 and 112.248 mV from the post script, a gain
error of 0.0288 dB against 0.0293 dB. It holds them within 0.2% and
0.005 dB.

The fault ``precharge_removed`` (``tests/faults/precharge_removed.patch``)
removes MPC and the boost from the device list, and so from the schematic
and the layout. signoff runs the row wake on the faulted copy, and in the
signoff run of 2026-12-23 on the present sizing the gain error was 51.4 to
57.2 dB over the three corners, the most at slow_hot. With
1 Mohm and 2 pF, M1's gate is at 39% of M0's V_GS after 1 us, below the
LV device's threshold, so the core carries no current at all rather than
the 40% that a linear mirror would give.

Q2's V_CE with the tone
-----------------------

Rows vce_wake and vce_wake_ends hold every HBT under 1.5 V from power-down
through both edges of EN with the wake bench's -30 dBm tone at 1.845 GHz. In
the signoff run of 2026-12-23 on the present sizing they are met at every
corner and end, with 1.108 V at most, at fast_cold, 2.625 V, -40 C, where Q2
is the device that peaks (read from that point's deck, run again with each
HBT's peak printed). Three designs were simulated on the way, each sized
again by ``howtune size`` and run by ``signoff sim`` on the schematic of
``lna``. The figures are those of the three corner points, and the last row
is the present sizing.

.. list-table::
   :header-rows: 1

   * - Design
     - V_CE with the tone (tt / slow_hot / fast_cold)
     - S21 least
     - NF greatest
     - IIP3 least
     - OP1dB least
   * - Before: R_cc 30 ohm, V_CE1 of 1.05 V at tt (run of commit 0f47c3c)
     - 1.66 / 1.52 / 1.81 V
     - 18.3 / 17.6 / 17.5 dB
     - 1.43 / 2.16 / 0.86 dB
     - -7.0 / -6.9 / -7.9 dBm
     - 3.9 / 0.5 / 7.5 dBm
   * - 1: R_cc 150 ohm
     - 1.48 / 1.32 / 1.65 V
     - 18.2 / 17.3 / 17.3 dB
     - 1.43 / 2.16 / 0.86 dB
     - -7.0 / -7.6 / -8.1 dBm
     - 1.1 / -0.7 dBm / no figure
   * - 2: as 1, with Q1's base clamped at power-down, N R_b shorted during BST
       and a slower supply switch
     - 1.35 / 1.25 / 1.51 V
     - 18.2 / 17.3 / 17.2 dB
     - 1.43 / 2.16 / 0.86 dB
     - -7.0 / -7.6 / -8.1 dBm
     - 1.1 / -0.7 / 3.6 dBm
   * - 3: QD and the divider for V_CE1 of 0.66 V, R_b at most 5 kohm (sizing
       of commit 86d8cef, core current 3.875 mA at tt)
     - 1.19 / 1.09 / 1.30 V
     - 18.6 / 17.3 / 18.0 dB
     - 1.44 / 2.16 / 0.87 dB
     - -6.8 / -6.4 / -7.9 dBm
     - 3.5 / 1.0 / 5.6 dBm
   * - 3 as built: V_CE1 of 0.72 V at tt, output match coupling 0.246, core
       current 3.584 mA at tt (present sizing, signoff run of 2026-12-23)
     - 1.01 / 0.97 / 1.11 V
     - 18.1 / 16.0 / 19.8 dB
     - 1.49 / 2.24 / 0.89 dB
     - -6.4 / -6.0 / -7.6 dBm
     - 6.0 / 1.2 / 8.1 dBm

Design 1 is the first design the issue proposed. R_cc of 150 ohm drops about
0.5 V at the core current, so V_CE2 in DC falls to 1.0 V at fast_cold,
2.625 V, -40 C and the tone's crests reach 1.37 V in the steady state. The
edges undo it. When EN falls, C_dec feeds the core while VSW collapses, so
R_cc's drop vanishes while Q1 still amplifies, and V_CE2 reached 1.65 V
8 ns after the fall. When EN rises, C_dec charges through R_cc while V_B2
follows VSW, Q2's base-collector junction conducts and discharges V_B2, and
V_CE2 stays near 1.53 V for 30 ns after V_B2 recovers through the divider.
During the wake-up the core current, which overshoots, drops 1.3 V in R_cc
and saturates Q2. The drop is a share of the PTAT core current, so V_CE2 also
moves from 1.0 V at -40 C to 0.6 V at 85 C, where the tone's troughs reach
0.3 V. OP1dB fell to -0.7 dBm at slow_hot, under the stretch row's 0 dBm, and
the p1db bench stopped on a time step at fast_cold.

Design 2 mended the edges of design 1 one by one. An sg13_hv_nmos on ENB from
the node between C_in and L_g to GND stops Q1 at once when EN falls (the peak
after the fall dropped to 1.40 V). An sg13_hv_nmos across N R_b during BST
takes the overshoot out of the core current, which then rises from below.
A weaker pull-down of ENB slows VSW to some 30 ns, so C_dec follows it through
R_cc. What remained is the wake-up itself: V_CE2 is highest while the core
current is still small, where the tone's gain has come up but R_cc's drop has
not, and it peaked at 1.506 V at fast_cold, 2.625 V, -40 C and 1.497 V at tt
there. Its operating point failed to converge at slow_hot, 2.625 V, 85 C and
at four of 30 mismatch samples of the sp bench, and the same low V_CE2 at the
hot ends was left.

Design 3 takes the drop from a diode instead of a resistor. QD carries Q2's
current at Q2's density, so its drop equals Q2's V_BE at every current and
temperature, and V_CE2 = (1 - a) V_SW, flat over the wake-up and the PTAT
spread. The divider ratio a then splits the supply between Q1 and Q2. On
the sizings of design 3 that came before the present one, whose output match
loaded Q2's collector less, Q1 at 0.78 V at tt left V_CE2 at 0.84 V at
fast_cold, Q2 saturated on the troughs of its V_CE under the ip3 bench's two
tones, and IIP3 fell to -11.0 dBm there (-14.4 dBm with 0.72 V, -7.9 dBm
with 0.66 and 0.60 V).

``howtune size`` holds Q2's V_CE under the ip3 bench's two -30 dBm tones
between 0.15 V at their trough and 1.4 V at their crest, at every corner and
end, beside the highest V_CE with the single tone at 1.4 V (How the sizing
takes the bias, above). The output match's coupling keeps Q2's collector swing
inside that window. On the present sizing the coupling, the loss conductance
of L_d's tank over the load's conductance as the match presents it at Q2's
collector, is 0.246, so the match loads the collector harder than the tank's
own loss and lowers the swing. Q1's V_CE of 0.72 V at tt puts V_CE2 about
midway between the two bounds. Row vce_two_tone judges the crest on the ip3
bench, at most 1.5 V, and in the signoff run of 2026-12-23 on the present
sizing it reads 1.132 V at tt, 1.044 V at slow_hot and 1.264 V at fast_cold,
with IIP3 of -6.37, -6.02 and -7.60 dBm. At power-down, VD and Q2's collector
keep about 0.6 V on C_dec, since QD then blocks, and decay over microseconds
(Design review, finding V5).

On the present sizing Q1's V_CE is 0.72 V at tt, against 1.05 V on the design
before design 1 (the first row), and 0.59 V at slow_hot, 2.375 V, -40 C. The
sp, noise and ip3 benches meet their rows at the three corners, and OP1dB at
slow_hot is 1.2 dBm, above the -0.7 dBm of designs 1 and 2, since the
collector load is lower (signoff run of 2026-12-23).

Safe input level
----------------

``benches/safe.sp`` starts the block enabled and raises a tone at 1.71,
1.845 and 1.98 GHz from -36 to -6 dBm in 2 dB steps, each level reached over
5 ns and held 20 ns. ``benches/safe.py`` takes the highest V_CE of any HBT at
each level, and gives the level at which it reaches 1.5 V, linear between the
two levels around it. The lowest of the three frequencies is the figure
safe_dbm. It is a datasheet figure outside the rows, so ``signoff run`` leaves
the bench out, and ``signoff sim signoff/lna.toml safe --schematic --corner
CORNER`` gives it. Runs of 2026-12-23 on the present sizing (at tt and
fast_cold with a sweep that ended at -12 dBm, which both cross below -12 dBm
at every frequency, and at slow_hot with the sweep to -6 dBm):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.71 GHz
     - 1.845 GHz
     - 1.98 GHz
     - V_CE at -30 dBm, 1.845 GHz
   * - tt
     - -16.6 dBm
     - -15.7 dBm
     - -14.0 dBm
     - 0.991 V
   * - slow_hot
     - -13.7 dBm
     - -12.5 dBm
     - -11.0 dBm
     - 0.934 V
   * - fast_cold
     - -19.7 dBm
     - -19.2 dBm
     - -18.1 dBm
     - 1.087 V

Above these levels Q2's collector swing carries its V_CE over 1.5 V on the
crests while the block is enabled. At -12 dBm the peak is 1.76 to 2.20 V at
tt and 2.20 to 2.72 V at fast_cold over the three frequencies, and at -6 dBm
it is 1.89 to 2.13 V at slow_hot. Under compression on the p1db bench the
highest V_CE is 2.46 V at tt (signoff run of 2026-12-23 on the present
sizing).

The ip3 bench's two tones, -30 dBm each, have a crest 6 dB above either
tone, at -24 dBm. That lies under the safe level at every corner, by 7.4 dB
at tt, 10.3 dB at slow_hot and 4.3 dB at fast_cold. Row vce_two_tone judges
the highest V_CE under the two tones on the ip3 bench itself, at most 1.5 V,
and in the signoff run of 2026-12-23 on the present sizing it reads 1.264 V
at fast_cold, the highest of the three corners (Q2's V_CE with the tone,
above; Design review, finding V3).

``tests/test_safe_bench.py`` runs the bench at tt and 1.845 GHz and holds the
level within 1.5 dB of a hand figure from the swing at -30 dBm, -30 dBm +
20 log((1.5 V - V_CE2) / swing). Its run of 2026-12-23 on the present sizing
gives -16.07 dBm by hand against -15.67 dBm from the bench, with a swing of
0.128 V on V_CE2 of 0.862 V. It also holds the sizing's predicted swing there
within 15% of the bench's (0.136 against 0.128 V).

Device probes
-------------

The dc, pd, held-state and wake benches compute V_CE of every HBT and the
voltage between every pair of terminals of every sg13_lv device from a block
of probes, in the wake bench as peaks over each run. ``make probes`` (``python
-m howtune.probes``) writes that block from ``build/netlist/lna.spice``, with
the wake bench's saved Q1 currents, and ``tests/test_probes.py`` fails when a
device of the netlist has no probe or a probe no device. It reads the netlist
with spicelib, in upper case, because spicelib 1.6 refuses the instance lines
that xschem writes with a lower-case x. Run it again after a change of the
schematics.

Simulation options
------------------

signoff runs every bench with ``rshunt=1e12``. Without it, ngspice's gmin and
source stepping failed at some points, and its transient fallback settled on a
state 4.5% off the true operating point at tt, -40 C and 2.625 V. The shunt
draws under 3 pA at any node.
