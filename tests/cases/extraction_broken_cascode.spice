* Cascode subcircuit that ngspice cannot run: Q1 names a model the kit does not have
.subckt cascode RFIN RFOUT VCC VB1 VB2 GND
R1 RFIN RFOUT 50
XQ1 VCC VB1 GND GND npn_nomodel Nx=10
R2 VB2 GND 1k
.ends
