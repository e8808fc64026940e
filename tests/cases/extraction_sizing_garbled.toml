# Sizing file with a garbled table header, for tests/test_extraction_figures.py
cell = "cascode"

[devices
q1 = 5
q2 = 4
