* Netlist without the cascode subcircuit, for tests/test_extraction_figures.py
.subckt lna_core B1 E1 MID B2 C2 GND
R1 B1 E1 50
R2 MID B2 50
R3 C2 GND 50
.ends
