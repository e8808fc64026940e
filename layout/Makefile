# Cell layouts

PYTHON ?= python3
OUT := ../build/gds
PEX := ../build/pex
NETLIST := ../build/netlist
SIZING := ../spec/cascode_sizing.toml
LEAVES := q1_array q2_array qd_array cin cex csh cout cdec czero rb rstab rcc rbleed lg le ld
CELLS := $(LEAVES) cascode bias
EXTRACTED := lg le ld cascode
SOURCES := cells.py cascode.py hbt.py guard.py mim.py ring.py rppd.py spiral.py tech.py vias.py \
	../howtune/inductor.py ../howtune/cascode.py $(SIZING)

.PHONY: gds pex clean
.DELETE_ON_ERROR:

gds: $(CELLS:%=$(OUT)/%.gds)

$(OUT)/%.gds: $(SOURCES)
	$(PYTHON) cells.py $* --out $(OUT)

# the bias cell also follows its own device list
$(OUT)/bias.gds: bias.py mos.py ../howtune/bias.py ../howtune/schematic.py

# Magic cannot extract a spiral, so these cells have an extraction of their own, the signal path's with
# wire resistance
pex: $(EXTRACTED:%=$(PEX)/%.spice) $(PEX)/cascode_series.csv

$(PEX)/%.spice: $(OUT)/%.gds $(NETLIST)/%.spice extract.py spiral.py
	$(PYTHON) extract.py $* --gds $(OUT) --schematic $(NETLIST) --out $(PEX) $(if $(filter cascode,$*),--resistance)

# resistance in series with Q1's emitters and bases, against the devices' own
$(PEX)/cascode_series.csv: $(PEX)/cascode.spice series.py ../tests/cases/npn13G2_char.csv $(SIZING) ../spec/lna.toml
	$(PYTHON) series.py $< --csv $@

clean:
	rm -f $(CELLS:%=$(OUT)/%.gds)
	rm -rf $(PEX)
