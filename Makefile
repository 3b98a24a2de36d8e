CONFIG := signoff/howvane.toml
CORNER := tt_27C_1v80
OUT := build/signoff
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all lock-typical test unit layout signoff pending sizing plots behavioural-loop logic model flow crossings mismatch clean

all: lock-typical

# TYPICAL LOCK
lock-typical: layout
	signoff sim $(CONFIG) loop --corner $(CORNER) --out $(OUT)/lock-typical
	@cat $(OUT)/lock-typical/spec/table.md

# CI CHECK
test: unit pending signoff

unit:
	$(PYTHON) -m pytest tests -q

signoff: layout
	signoff run signoff/ilfd.toml | tee build/signoff-ilfd.log
	signoff run $(CONFIG) | tee build/signoff.log

# ILFD LAYOUT
# The GDS with the schematic that LVS reads, Magic's extraction, and that extraction with its parallel
# fingers folded, which the benches of signoff/howvane.toml simulate.
layout:
	mkdir -p build
	$(PYTHON) layout/ilfd_core.py
	signoff extract signoff/ilfd.toml ilfd_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ilfd_core.spice build/extracted/ilfd_core_folded.spice

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# DESIGN TABLES AND PLOTS
sizing:
	$(PYTHON) sizing/sweep.py

plots: layout
	$(PYTHON) layout/ilfd_core.py --png doc/plots/ilfd_layout.png
	PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) vco --corner $(CORNER) --out $(OUT)/plots-vco
	PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) model --corner $(CORNER) --out $(OUT)/plots-model
	PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) loop --corner $(CORNER) --out $(OUT)/plots-loop

behavioural-loop: layout
	signoff sim $(CONFIG) loop_behavioural --corner $(CORNER) --out $(OUT)/behavioural-loop

# LOGIC AND MODEL
logic:
	signoff sim $(CONFIG) logic --corner $(CORNER) --out $(OUT)/logic

model: layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(OUT)/model

# LOGIC FLOW
# The logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners.
flow:
	signoff sim $(CONFIG) flow --out $(OUT)/flow

# RECORDED SWEEPS
# Each block's shortest bench at the slow and cold and the fast and hot crossings, the blocks that
# passives set at the two passive crossings, and the ILFD rows over 100 mismatch samples. Both record
# every run in doc/sweeps/, failures too.
crossings: layout
	$(PYTHON) benches/sweep.py crossings --jobs 3 --cores 1

mismatch: layout
	$(PYTHON) benches/sweep.py mismatch --jobs 1 --cores 8

clean:
	rm -rf build
