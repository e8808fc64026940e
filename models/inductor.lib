* Lumped model of the kit's inductor device (inductor2 PCell)
*
* Parameters are those that the kit's LVS deck reports, in m: trace width w, space s, inner
* diameter d, and nr_r turns. The deck reports d as the outer width less 2 (nr_r - 1) s and
* 2 nr_r w, which is the inner diameter as drawn, so d_out is rebuilt from that rule.
*
* Sources of the constants:
*   Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances"
*   (1999), current-sheet expression, octagon coefficients 1.07, 2.29, 0, 0.19.
*   SG13G2 Process Specification Rev. 1.2, section 2.13: TopMetal2 11 mohm/sq, 3800 ppm/K,
*   line width delta -0.14 um; TopMetal1 18 mohm/sq, 3700 ppm/K, -0.10 um; substrate 50 ohm cm.
*   Section 2.16: TopMetal2 3.0 um and TopMetal1 2.0 um thick; 11.23 um of oxide from the silicon
*   to TopMetal2 and 6.43 um to TopMetal1. Section 2.17: CATOPMET2 over TILTM2 gives er = 4.1.
*   C. P. Yue and S. S. Wong, "Physical Modeling of Spiral Inductors on Silicon" (2000): series
*   resistance rho l / (w delta (1 - exp(-t / delta))) and oxide capacitance split between both ends.
*
* The skin effect is one R parallel L section with its corner where the skin depth equals the
* TopMetal2 thickness, fitted to the expression above at 1.845 GHz. The series inductance is
* set so that the whole branch has the current-sheet value at that frequency; below the corner
* the section adds up to its own inductance. Every resistor of the series branch scales with
* TopMetal2's temperature coefficient, which keeps the skin effect right at any temperature.
* The substrate under each end is a disc with half the area under the trace, on a half space of
* silicon: R = rho / (4 a), C = 4 e a. howtune/inductor.py evaluates the same expressions.

.subckt inductor LA LB SUB w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1

* geometry; numparam has no pi of its own
.param pi1 = 3.141592653589793
.param nturn = {nr_r}
.param dout = {d + 2*nturn*w + 2*(nturn - 1)*s}
.param davg = {(dout + d)/2}
.param fill = {(dout - d)/(dout + d)}
.param length = {8*tan(pi1/8)*nturn*davg}
.param feed = {2*(31e-6 + (nturn - 1)*(w + s))}

* current-sheet inductance
.param mu0 = {4e-7*pi1}
.param lsheet = {mu0*nturn*nturn*davg*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}

* metals: resistivity, thickness and width delta; the feeds are TopMetal1 on a coil of two or more turns
.param rho2 = {0.011*3.0e-6}
.param t2 = 3.0e-6
.param wd2 = {w - 0.14e-6}
.param rho1 = {nturn > 1 ? 0.018*2.0e-6 : rho2}
.param t1 = {nturn > 1 ? 2.0e-6 : t2}
.param wd1 = {nturn > 1 ? w - 0.10e-6 : wd2}

* series resistance at DC and at the fit frequency
.param ffit = 1.845e9
.param delta2 = {sqrt(rho2/(pi1*ffit*mu0))}
.param delta1 = {sqrt(rho1/(pi1*ffit*mu0))}
.param rdc = {rho2*length/(wd2*t2) + rho1*feed/(wd1*t1)}
.param rfit = {rho2*length/(wd2*delta2*(1 - exp(-t2/delta2))) + rho1*feed/(wd1*delta1*(1 - exp(-t1/delta1)))}

* skin section
.param fcorner = {rho2/(pi1*mu0*t2*t2)}
.param xfit = {ffit/fcorner}
.param rskin = {(rfit - rdc)*(1 + xfit*xfit)/(xfit*xfit)}
.param lskin = {rskin/(2*pi1*fcorner)}

* oxide and substrate
.param eps0 = 8.8541878128e-12
.param cox = {4.1*eps0*(length*w/11.23e-6 + feed*w/6.43e-6)}
.param radius = {sqrt((length + feed)*w/2/pi1)}
.param rsub = {0.5/(4*radius)}
.param csub = {4*11.9*eps0*radius}

* series branch; the skin section's share at the fit frequency comes off the current-sheet value
.param lseries = {lsheet - lskin/(1 + xfit*xfit)}
Lseries LA n1 {lseries}
Rdc n1 n2 {rdc} tc1=3800e-6
Rskin n2 LB {rskin} tc1=3800e-6
Lskin n2 LB {lskin}

* oxide and substrate at each end
Coxa LA na {cox/2}
Rsuba na SUB {rsub}
Csuba na SUB {csub}
Coxb LB nb {cox/2}
Rsubb nb SUB {rsub}
Csubb nb SUB {csub}

.ends inductor
