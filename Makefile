CONFIG := signoff/howvane.toml
CORNER := tt_27C_1v80
OUT := build/signoff
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all lock-typical test unit signoff pending sizing plots behavioural-loop crossings clean

all: lock-typical

# TYPICAL LOCK
lock-typical:
	signoff sim $(CONFIG) loop --corner $(CORNER) --out $(OUT)/lock-typical
	@cat $(OUT)/lock-typical/spec/table.md

# CI CHECK
test: unit pending signoff

unit:
	$(PYTHON) -m pytest tests -q

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# DESIGN TABLES AND PLOTS
sizing:
	$(PYTHON) sizing/sweep.py

plots:
	PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) vco --corner $(CORNER) --out $(OUT)/plots-vco
	PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) loop --corner $(CORNER) --out $(OUT)/plots-loop

behavioural-loop:
	signoff sim $(CONFIG) loop_behavioural --corner $(CORNER) --out $(OUT)/behavioural-loop

clean:
	rm -rf build
