* Hand-drawn wire network for the tests of layout/series.py: two Q1 devices on MID and B1, one Q2,
* L_e on E1 and L_g from G to B1. Tied emitters to L_e: 1 || 3 + 0.5 = 1.25 ohm; tied bases to L_g:
* 2 || 6 + 1 = 2.5 ohm; L_g's far end to G: 0.25 ohm; Xqa's own paths 1.5 and 3 ohm, Xqb's 3.5 and 7 ohm.
.subckt hand RFIN MID E1 GND
XQ2 C2 VB2 MID__q2_E GND npn13G2 Nx=10
Xqa MID__qa_C B1__qa_B E1__qa_E GND npn13G2 Nx=10
Xqb MID__qb_C B1__qb_B E1__qb_E GND npn13G2 Nx=10
XLE E1__le_LA GND GND inductor w=30u s=2.1u d=255.89u nr_r=1
XLG G__lg_LA B1__lg_LB GND inductor w=12.5u s=2.1u d=185.26u nr_r=4
XC1 RFIN G cap_cmim w=19.46u l=19.46u
R1 E1__qa_E E1 1
R2 E1__qb_E E1 3
R3 E1 E1__le_LA 0.5
R4 B1__qa_B B1 2
R5 B1__qb_B B1 6
R6 B1 B1__lg_LB 1
R7 G__lg_LA G 0.25
R8 MID__qa_C MID 1
C1 E1 GND 10f
.ends hand
