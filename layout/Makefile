# Core cell layouts

PYTHON ?= python3
OUT := ../build/gds
PEX := ../build/pex
NETLIST := ../build/netlist
CELLS := q1_array q2_array cex lna_core lg le ld bias
SPIRAL_CELLS := lg le ld
SOURCES := cells.py hbt.py guard.py mim.py spiral.py tech.py vias.py ../howtune/inductor.py

.PHONY: gds pex clean
.DELETE_ON_ERROR:

gds: $(CELLS:%=$(OUT)/%.gds)

$(OUT)/%.gds: $(SOURCES)
	$(PYTHON) cells.py $* --out $(OUT)

# the bias cell also follows the sizing file
$(OUT)/bias.gds: bias.py mos.py rppd.py ../howtune/bias.py ../howtune/schematic.py ../howtune/cascode.py ../spec/cascode_sizing.toml

# Magic cannot extract a spiral, so these cells have an extraction of their own
pex: $(SPIRAL_CELLS:%=$(PEX)/%.spice)

$(PEX)/%.spice: $(OUT)/%.gds $(NETLIST)/%.spice extract.py spiral.py
	$(PYTHON) extract.py $* --gds $(OUT) --schematic $(NETLIST) --out $(PEX)

clean:
	rm -f $(CELLS:%=$(OUT)/%.gds)
	rm -rf $(PEX)
