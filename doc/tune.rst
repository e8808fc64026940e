Out-of-band tuning
==================

A differential pair's third-order products come partly from the devices'
own third-order term and partly from their second-order products mixing
again with the tones. The second-order products at the tone spacing and at
2f flow as common-mode currents, so a common-mode impedance at the emitters
or at the bases sets how they mix. "An Ultra-Linear LNA for Base Stations",
section 3-4-2, gives the terminations that cancel the two parts.
``howtune tune`` computes them for npn13G2 pairs.

Emitter tuning
--------------

.. code-block:: console

   $ howtune tune emitter --ic 60e-3
   howtune tune emitter: common-mode emitter resistance of a differential pair, Eq. (3-18) of "An Ultra-Linear LNA for Base Stations", section 3-4-2
   ic_ma = 60
   iee_ma = 120
   gm_s = 2.31974
   re_ohm = 0.107771

``--ic`` is the collector current of each device of the pair. The tail then
carries I_EE = 2 I_C, and the common-mode emitter resistance is

.. math::

   R_E = \frac{V_T}{2 I_{EE}} = \frac{1}{4 g_m}, \quad g_m = \frac{I_C}{V_T}

with V_T = kT/q at ``--temp`` (27 C unless given). The command prints I_C,
I_EE, g_m and R_E, so that a factor of 2 between I_C and I_EE shows.

The devices' own emitter resistance r_e is part of the common-mode emitter
path (r_e / 2 for the pair), and Eq. (3-18) leaves it out. The null then lies
near 1/(4 g_m) - r_e/2, so R_E holds only while r_e is small beside
1/(4 g_m). For one npn13G2 of Nx = 10 (r_e near 2.8 ohm), ngspice puts the
null at 11.6 ohm against 12.9 ohm at 0.5 mA, and at 0.38 ohm against 1.62 ohm
at 4 mA. At 60 mA a side, R_E is 0.108 ohm, under r_e / 2 of any
practical bank, so emitter tuning cannot reach the null there.

Base tuning
-----------

.. code-block:: console

   $ howtune tune base --ic 0.78e-3 --vce 1.2 --corner typ
   rcm_ohm = 2054.74
   beta = 819.366
   tau_f_ps = 0.225988
   cje_ff = 27.2499
   cbc_ff = 17.8086
   gm_ms = 28.4872
   gm_d3_ms = 99.6922
   rb_device_ohm = 12.164
   re_device_ohm = 2.84658
   residual = 0.832661
   residual_untuned = 2.32085
   im3_change_db = -8.90358
   rcm_least_ohm = 5555.93
   residual_least = 0.00284657

(the title line is left out above). The common-mode base resistance of
Eq. (3-15) is

.. math::

   R_{CM} = \frac{\beta_f \tau_f}{2 (C_{je} + C_{bc})}

with beta_f, tau_f, C_je and C_bc read from the characterisation table
(``tests/cases/npn13G2_char.csv``, made by ``howtune char``) at the bias
given. A side of the pair is ``--devices`` npn13G2 of ``--nx`` emitters in
parallel (1 of Nx = 10 unless given). ``--ic`` is a side's current, and
the table is read at I_C over devices and emitters. ``--corner`` is typ,
fast or slow, ``--temp`` a temperature of that corner's sweeps, and
``--vce`` a voltage inside the characterised 0.6 to 1.2 V. ``--table`` and
``--kit`` name another table and the kit it was made from.

Eq. (3-15) holds the sum C_je + C_bc only, so it cannot tell the two apart.
The command therefore also evaluates F(s) of Eq. (3-10) for each side, with
2 R_CM plus the device's r_b in the base, its r_e in the emitter and the
collector load of ``--collector``, and prints the residual
|2F(Δs) + F(2s)| at the tone spacing (``--spacing``, 10 MHz) and at twice
the tone (``--frequency``, 1.845 GHz). In Eq. (3-9) the residual scales the
second-order part of the IM3, so ``im3_change_db`` = 20 log10(residual /
residual_untuned) is the change of IM3 that R_CM makes against a base held
at 0 ohm. ``rcm_least_ohm`` is the R_CM between 0 and a hundred times
Eq. (3-15) where the residual is least.

``--collector cascode`` (the default) takes the load as the emitter of a
cascode device like the side, 1/(g_m + s C_pi). A number is a resistance in
ohm, and 0 is a collector held at AC ground, as Eq. (3-14) assumes.

The form of Eq. (3-10)
~~~~~~~~~~~~~~~~~~~~~~

As printed, Eq. (3-10) and Eq. (3-12) leave C_bc's term outside the bracket
that s multiplies. That term, C_bc (Z_b + Z_c - 2 g_m Z̄), is a capacitance
times an impedance, a time, while every other term of the numerator has no
dimension, so s must multiply it as well. The command uses

.. math::

   F(s) = \frac{1 - 2 g_m (Z_b/\beta_F + Z_e)
          + s [C_h (Z_b + Z_e) + C_{bc} (Z_b + Z_c - 2 g_m \bar{Z})]
          + s^2 C_{bc} C_h \bar{Z}}
         {1 + g_m (Z_b/\beta_F + Z_e)
          + s [C_\pi (Z_b + Z_e) + C_{bc} (Z_b + Z_c + g_m \bar{Z})]
          + s^2 C_{bc} C_\pi \bar{Z}}

with Z̄ = Z_b Z_e + Z_b Z_c + Z_e Z_c, C_h = C_je - 2 tau_f g_m (as
Eq. (3-12) gives at Z_c = 0) and C_pi = C_je + tau_f g_m. The denominator
of Eq. (3-12) writes C_je - tau_f g_m where Eq. (3-10) has C_pi; the command
follows Eq. (3-10).

Against ngspice
---------------

``tests/test_tune_hold.py`` simulates a differential pair of npn13G2 of
Nx = 10 at typ, 27 C and 1.2 V: an ideal tail current, the collectors held
by ideal sources, two tones of 2.5 mV at each base, IM3 from the FFT of the
difference of the collector currents (``benches/ip3.py``). A large
capacitor in series with the common-mode resistance keeps the DC bias
exact. Each sweep runs R = 0 and 13 log-spaced values, then a finer grid
around the lowest point. Runs of ``python -m pytest -s tests/test_tune_hold.py``:

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - ngspice
     - Tolerance
     - Result
   * - emitter, 0.5 mA a side, 100/110 MHz
     - R_E 12.93 ohm
     - null at 11.62 ohm
     - 1.25x
     - holds
   * - emitter, 4 mA a side
     - R_E 1.617 ohm
     - null at 0.38 ohm
     - 1.25x
     - known miss (r_e)
   * - base, 0.5 mA, 1.84/1.85 GHz, collector 0
     - IM3 change -2.43 dB at R_CM 2.06 kohm
     - -2.91 dB
     - 0.6 dB
     - holds
   * - same
     - rcm_least 16.7 kohm
     - null at 15.8 kohm
     - 1.6x
     - holds
   * - same
     - R_CM 2.06 kohm
     - null at 15.8 kohm
     - 1.25x
     - known miss
   * - base, 2.6 mA (g_m near (C_je + C_bc)/(2 tau_f))
     - IM3 change -6.8 dB, rcm_least 1018 ohm, R_CM 1958 ohm
     - +0.35 dB, null at 500 to 670 ohm
     - 0.6 dB, 1.6x, 1.25x
     - known misses
   * - C_bc at 0.5 mA, 100 MHz
     - 17.787 fF
     - 17.780 fF
     - 3%
     - holds

Why each tolerance catches a factor of 2: the sweeps place a best point
within about 3%, so an R_E or R_CM off by 2x lands 1.8x or more from the
null. A base impedance off by 2x in the residual moves the printed IM3
change by 1 dB or more at 0.5 mA, against 0.6 dB, and ngspice repeats the
change within 0.06 dB. C_je is 1.5 times C_bc, so either in the other's
place is 35% or more off, against 3%.

The known misses are strict expected failures in the test: they fail CI
once they hold. Eq. (3-15) is derived for a device biased where
g_m = (C_je + C_bc)/(2 tau_f) with no r_b and r_e. At 0.5 mA the device is
far from that bias and the null lies 7.7 times above R_CM; with r_b and r_e
in the residual the command's rcm_least_ohm comes within 6% of it. Near that
bias (2.6 mA) neither Eq. (3-15) nor the residual finds the simulated null,
which lies some 3 times lower. With a collector load other than 0 the
residual also disagrees with ngspice: for a cascode device on each
collector at 0.5 mA the simulated change is -2.6 dB where the command gives -6.2 dB
(a run by hand of the same pair, not in the test).

The fault cje_cbc_swapped
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/cje_cbc_swapped.patch`` swaps C_je and C_bc where the command
reads them. Its effect on each printed figure, by the command on the
faulted copy:

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.5 mA, collector 0
     - 0.78 mA, cascode
   * - rcm_ohm, gm_d3_ms, beta, tau_f_ps, gm_ms, r_b, r_e
     - unchanged
     - unchanged
   * - cje_ff, cbc_ff
     - 27.18 and 17.79 fF trade places
     - 27.25 and 17.81 fF trade places
   * - im3_change_db
     - -2.43 to -2.54 dB
     - -8.90 to -11.70 dB
   * - rcm_least_ohm
     - 16.7 to 16.4 kohm
     - 5.56 to 4.41 kohm

R_CM holds the sum, so it cannot move. With the collector at AC ground and
no r_e, F(s) also holds only the sum, and r_e moves the IM3 change by
0.11 dB, inside the 0.6 dB that the model's agreement with ngspice allows.
The printed C_bc moves by 53%, and the test holds it against ngspice within
3%, so the fault's command (``-k base`` of the test) fails on
test_base_command_reads_c_bc_of_the_device, and signoff's faults check
catches it. On the faulted copy the known miss at 2.6 mA of
test_base_tuning_null_lies_at_the_least_residual passes as well (a strict
expected failure, so it fails): with the two swapped, rcm_least_ohm moves
from 1018 to 955 ohm, nearer the simulated null. Together with the runs
with a collector load above, this says that ngspice leans towards the
swapped placement of C_je and C_bc in Eq. (3-10) wherever Z_c or r_e is not
0. The command keeps the placement of the reference until that is
understood.
