# Core cell layouts

PYTHON ?= python3
OUT := ../build/gds
CELLS := q1_array q2_array cex lna_core
SOURCES := cells.py hbt.py guard.py mim.py tech.py vias.py

.PHONY: gds clean
.DELETE_ON_ERROR:

gds: $(CELLS:%=$(OUT)/%.gds)

$(OUT)/%.gds: $(SOURCES)
	$(PYTHON) cells.py $* --out $(OUT)

clean:
	rm -f $(CELLS:%=$(OUT)/%.gds)
