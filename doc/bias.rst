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
     - enable, 0 V off, VCC on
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

The reference is a PTAT cell. QA and eight npn13G2 Q8_1 to Q8_8 (one emitter
each) sit under the sg13_hv_pmos mirror MPA and MPB, and R_ptat is in the
emitters of the eight, so I_0 = n_f V_T ln(8) / R_ptat. An sg13_hv_nmos
MDA stands diode-connected under MPA, and MDB, under MPB, takes its gate
from MDA. Both collectors therefore sit near V_BE, the two sides see the same
V_CB, and Q8 cannot float up while the cell carries no current.

The start-up kicks the cell only while it carries no current. MSP, a copy of
the mirror, pulls SA up once the cell runs. The inverter MIP and MIN then
turns MKICK off, which otherwise pulls the PMOS gates down. MSR resets SA
while EN is low. MSD, a long sg13_hv_nmos whose gate sits on the tap of the
V_B2 divider, pulls SA down whenever the cell stops. Without MSD the cell has
a second stable state with SA high, and the dc bench found it in one of 30
mismatch samples. Once the cell runs, MSD draws 0.05 to 0.21 uA (operating
points of ``lna`` at tt and at ss, wcs and ff, bcs with both supply ends,
read as MSD's drain current).

MPM copies I_0 into M0, the sg13_lv_nmos diode of the mirror. M0's gate G0
reaches M1's gate G1 through the filter R_f C_f (1 Mohm of rppd and 2 pF of
cap_cmim, 2 us). M1 is k = 2 units of M0, with the sg13_hv_nmos cascode MC
on its drain. MC's gate VCG comes from MPS into the stack MCD over MSL, which
copies MC over M1. M1's drain then sits at M0's V_GS, and the mirror is
exact. While M1's gate is still charging, the cascode holds M1's drain
under 0.78 V (row lv_stress_m1_off).

The filter's time constant would leave M1 off for microseconds after EN
rises, so a precharge bridges it for the first few hundred nanoseconds. An
HV inverter on VCC, skewed by a long NMOS (MRN, 1/4 um), sets RDY once VSW
is up, and two one-shots follow it, each READY AND NOT delayed READY from an
rppd and cap_cmim delay and a NAND on VCC. PRE (350 ns at tt by hand) closes
MPC, an sg13_hv_nmos switch across R_f, so that M1's gate follows M0's.
BST (150 ns) closes MBT and MBD, which add the boost: MBP, one short
sg13_hv_pmos of nine times the PTAT units' W/L on PG, sources about 9 I_0
into MB_1 to MB_9, nine units of M0 beside it. C_f then reaches M0's gate
voltage in tens of nanoseconds. BST ends well before PRE, so M0 alone sets
the gate that C_f keeps, and the boost's ratio need not be exact. MBP is a
single short device rather than nine PTAT units, because nine more gates on
PG slowed the PTAT cell's start by tens of nanoseconds and their kick at
the end of the boost moved M1's gate by 6 mV (4% of the core current).
Every gate of the one-shots swings between 0 V and VCC. When VSW falls, RDYB
clears both delay nodes at once (MPRE_CLR, MBST_CLR), so no pulse comes on
the falling edge, and a new burst finds them empty.

The turnaround MP0 : MP1 = 1 : p with p = 3 feeds the replica QR, one
npn13G2 of one emitter. Q1 holds N = 10 x 5 = 50 such emitters, and QR's
base has N R_b in series (50 rppd segments of R_b's own geometry), so the
drops in the base resistors cancel. MP1 also feeds the base current of all
N + 1 emitters, so

   I_C1 = N p k I_0 / (1 + (N + 1) / beta).

The V_B2 divider RT over RD runs from VSW with a Thevenin resistance of
5 kohm and about 94 uA. Its ratio is set from the loaded value, V_B2 =
V_CE1 + V_BE2 under Q2's base current. The divider is compensated by C_zero
in the signal path. 13 of C_zero's 17 units return to VCC and 4 to GND, in
the ratio of RD to RT, so V_B2 follows VSW at every instant of its ramp while
the RF bypass stays 10 pF.

The bleed of the plan is a 100 kohm rppd from the node between Q1 and Q2 to
ground, placed in ``cascode`` beside that node. It holds Q1's V_CE at or
under 1.41 V while M1 is still off (row vce_m1_off). The sizing's equations
carry its noise, which raises NF by at most 0.0003 dB at any corner.

No beta helper is drawn. A follower that supplies the base currents sits
between QR's collector and VB1, so QR's V_CE becomes V_BE plus the
follower's V_GS. With an sg13_hv_nmos follower QR reaches 1.52 to 1.71 V at
five of seven points (table below), above the 1.5 V of the vce rows. The
sizing carries the beta term instead.

Sizes and hand values
---------------------

The sizes below are those of ``spec/cascode_sizing.toml``, as
``howtune size cascode --band 1.71e9,1.98e9 --spec spec/lna.toml`` writes
them. ``tests/test_bias.py`` runs the dc bench at tt on the schematic of
``lna`` and compares it with these hand values.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand value
     - dc bench, tt
   * - I_0 = 1.018 V_T ln(8) / R_ptat, R_ptat 3952 ohm (rppd 1 x 15.11 um)
     - 13.85 uA
     - 13.94 uA (QA's collector)
   * - I_C1 = N p k I_0 / (1 + 51 / 811), with the bench's I_0
     - 3.935 mA
     - 3.911 mA
   * - I_C1 without the beta term
     - 4.182 mA
     - 3.911 mA
   * - V_B2 = V_SW R_D / (R_T + R_D) - I_B2 R_th, with the bench's V_SW and I_C1
     - 1.839 V
     - 1.840 V

The tolerances of the test are 3% on the currents and 10 mV on V_B2. A
factor of 2 in any term, or a missing beta term (6.9%), fails them.

Reference compared
------------------

``python scripts/bias_study.py`` runs the operating point of ``lna`` at the
three corners and at the crossings with three bias variants: the PTAT cell as
drawn, a plain reference (an rppd R_ref from VSW into M0, 147 kohm, set for
the same I_C1 at tt by a bisection of 10 steps), and the PTAT cell with an
sg13_hv_nmos beta helper. Its output of one run:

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
current at ff, bcs, 85 C and 2.625 V, which is 5.686 mA against 5.126 mA.

The beta helper's run gives QR's V_CE as 1.556 V at tt, 1.625 V at slow_hot,
1.521 V at fast_cold, 1.710 V slow and cold, 1.621 V slow and hot at high
supply, 1.388 and 1.394 V fast and hot. It also takes I_C1 at tt 20% below
the PTAT cell's, because QR's base current collapses at that V_CE.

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
     - 2.356
     - 1.840
     - 0.783
     - 1.050
     - 1.305
     - 3.911
     - 4.182
     - 13.9
   * - slow_hot, 2.375 V, 85 C
     - 2.216
     - 1.699
     - 0.733
     - 0.957
     - 1.257
     - 3.889
     - 4.157
     - 19.3
   * - fast_cold, 2.625 V, -40 C
     - 2.509
     - 1.956
     - 0.840
     - 1.111
     - 1.397
     - 3.529
     - 3.797
     - 8.9
   * - ss, wcs, 2.625 V, 85 C
     - 2.465
     - 1.888
     - 0.733
     - 1.146
     - 1.318
     - 3.929
     - 4.207
     - 18.3

The switch drops 19.3 mV at 4.16 mA at slow_hot, which is 32 mV at 7 mA.

Supply current
--------------

``signoff sim signoff/lna.toml dc --schematic`` runs the rows icc, vce and
lv_stress at both supply ends and both temperature ends of every corner, and
icc_mc with 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.375 V, -40 C
     - 2.625 V, -40 C
     - 2.375 V, 85 C
     - 2.625 V, 85 C
   * - tt
     - 3.333 mA
     - 3.382 mA
     - 4.827 mA
     - 4.922 mA
   * - slow_hot (ss, wcs)
     - 2.973 mA
     - 3.010 mA
     - 4.157 mA
     - 4.207 mA
   * - fast_cold (ff, bcs)
     - 3.732 mA
     - 3.797 mA
     - 5.519 mA
     - 5.686 mA

The highest is 5.686 mA, at ff, bcs, 2.625 V and 85 C, of which the bias
takes 0.344 mA. Over the 30 samples at tt the supply current runs from 3.42
to 4.83 mA (sigma 0.32 mA) and I_C1 from 3.17 to 4.55 mA. The kit's HBT
mismatch library scales each npn13G2's area by 10% (one sigma) whatever its
Nx, so QR against Q1's bank and QA against the eight Q8 set most of that
spread.

Powered down, the block draws 0.024 uA at ff, bcs, 2.625 V and 85 C, the
worst of the twelve ends, and VSW sits at 0.58 mV.

How the sizing takes the bias
-----------------------------

``spec/lna.toml`` holds what the sizing needs from the dc bench: the bias
current where the total is highest (0.337 mA), the spread of I_C1 against tt
at each corner (slow_hot 0.992, fast_cold 0.906), and its largest value over
every corner and end (1.394, at ff, bcs, 2.625 V and 85 C). These come from
``signoff sim signoff/lna.toml dc --schematic`` on an earlier sizing, with
V_CE1 at 1.1 V and before the start-up's pull-down. On the committed sizing
the same run gives 0.344 mA, 0.994, 0.902 and 1.366, so the committed inputs
hold the highest spread 2% high, which errs towards a lower core current.
The switch drop at tt (14 mV) sets the divider.

``howtune size`` keeps the core current at tt under (6 - 0.337 - 0.2) mA /
1.394 = 3.919 mA, with 0.2 mA of room for mismatch, and chose 3.909 mA.
It prints g_m against tt at each corner from the spread and the temperature
(slow_hot 0.831, fast_cold 1.166) and sizes S21 and NF at slow_hot, where
g_m is lowest. Its predictions before extraction:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_hot
     - fast_cold
   * - S21 (at least 14 dB)
     - 19.52 dB
     - 16.11 dB
     - 19.05 dB
   * - NF (at most 2.5 dB)
     - 1.43 dB
     - 2.18 dB
     - 0.85 dB
   * - S11 (at most -10 dB)
     - -19.97 dB
     - -13.59 dB
     - -14.20 dB
   * - IIP3 (at least -10 dBm)
     - -6.85 dBm
     - -6.53 dBm
     - -7.89 dBm

Held states
-----------

Two more benches hold a state of the wake-up in DC. ``benches/m1_off.sp``
holds M1's gate at 0 V, as while R_f C_f charges, and ``benches/ref_off.sp``
holds the PMOS gates of the PTAT cell at VSW, so that the reference carries
no current. The project's rows lv_stress_m1_off, vce_m1_off,
lv_stress_ref_off and vce_ref_off judge them at both supply ends and both
temperature ends of every corner. M1's drain stays at or under 0.78 V, and
the highest HBT V_CE is 1.42 V, Q1's, because the bleed then carries Q2's
whole current.

Wake-up
-------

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
``lna`` (the worst of the four ends at each corner, then the corner's own
point). The rows' figures come from the run of commit 0f47c3c, the present
sizing; the times after EN rises and the one-shots' own figures, which are
no rows, come from the run of commit f52ee6e, on the sizing before the
layout allowances, whose bias currents differ by under 0.2%:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - gain error, ends
     - 0.017 dB
     - 0.045 dB
     - 0.033 dB
   * - core current at 1 us, least of the ends
     - 99.7%
     - 99.7%
     - 99.4%
   * - within 1 dB after, latest of the ends
     - 181 ns
     - 245 ns
     - 135 ns
   * - V_CE with the tone, ends
     - 1.810 V
     - 1.766 V
     - 1.810 V
   * - V_CE without the tone, ends
     - 1.451 V
     - 1.460 V
     - 1.449 V
   * - LV terminal voltage, ends, without the tone (the higher)
     - 0.584 V
     - 0.611 V
     - 0.553 V
   * - PRE, corner's point
     - 316 ns
     - 403 ns
     - 240 ns
   * - BST, corner's point
     - 137 ns
     - 177 ns
     - 103 ns
   * - pulse ratio, least of the ends
     - 5.7
     - 5.0
     - 4.7
   * - PRE after VSW is up, least of the ends
     - 1.9 ns
     - 2.1 ns
     - 1.8 ns

The core current 1 us after EN rises is within 1% of its final value at
every corner and end, and the gain within 0.05 dB. The wake-up itself takes
120 to 250 ns. VSW is up about 4 ns after EN, the PTAT cell runs some 30 ns
later, M1's gate is charged by 60 to 80 ns, and the rest is Q1's base
network settling from the replica. The one-shots track their rppd and MIM,
so PRE runs from 240 ns (fast_cold) to 403 ns (slow_hot).

The worst points come at -40 C and 2.625 V. Without the tone Q2's V_CE
peaks at 1.463 V at slow_hot, and the highest LV terminal voltage is 0.609 V
there. ``signoff sim signoff/lna.toml wake --schematic`` at those points, on
a copy of the bench that also writes each device's nodes, placed the peaks
before the MIM across N R_b was added, within 3 mV of these: Q2's V_CE 10 ns
after EN falls at slow_hot, and 130 ns after EN rises at fast_cold while the
core current comes up, and M1's drain some 15 ns after EN falls.

Row vce_wake misses, and so does vce_wake_ends. With the tone the highest
V_CE is Q2's, 1.896 V at fast_cold just after EN falls, and its V_CE
exceeds 1.5 V on every crest of the tone while the block is enabled. The
tone swings Q2's collector by about 0.45 V, because
the output match presents about 800 ohm there, and V_CE2 in DC is already
1.3 to 1.4 V. Q1 and Q2 share about 2.6 V at 2.625 V, and Q1's V_CE while M1
is still off is held at 1.41 V (row vce_m1_off), so a split that keeps
V_CE2 plus the swing under 1.5 V puts V_CE1 over it. A smaller collector
load would give up the gain that S21 needs at slow_hot. The rows stay in
``signoff/pending`` with their figures.

``tests/test_wake_bench.py`` runs the bench at tt and finds both amplitudes
again by an FFT of 37 whole periods, resampled by a cubic spline: 111.880
and 112.251 mV against 111.870 and 112.248 mV from the post script, a gain
error of 0.0288 dB against 0.0293 dB. It holds them within 0.2% and
0.005 dB.

The fault ``precharge_removed`` (``tests/faults/precharge_removed.patch``)
removes MPC and the boost from the device list, and so from the schematic
and the layout. signoff runs the row wake on the faulted copy: the gain
error is 53.0 dB at tt, 55.4 dB at slow_hot and 50.0 dB at fast_cold. With
1 Mohm and 2 pF, M1's gate is at 39% of M0's V_GS after 1 us, below the
LV device's threshold, so the core carries no current at all rather than
the 40% that a linear mirror would give.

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
