# ----------------------------------------------------------------------------
# Makefile    characterisation, holdout and Liberty per corner
# ----------------------------------------------------------------------------

PYTHON    ?= python3.11
VENV      := build/venv
PY        := $(VENV)/bin/python
IVCF      := PYTHONPATH=src $(PY) -m ivcornerfit

CORNER    ?= tt_025C_1v80
REFERENCE := sky130_fd_sc_hd__lpflow_clkinvkapwr_1
CELLS     := sky130_fd_sc_hd__lpflow_clkinvkapwr_1 \
             sky130_fd_sc_hd__lpflow_clkinvkapwr_4 \
             sky130_fd_sc_hd__lpflow_clkinvkapwr_16 \
             sky130_fd_sc_hd__lpflow_clkbufkapwr_8 \
             sky130_fd_sc_hd__lpflow_isobufsrc_2 \
             sky130_fd_sc_hd__lpflow_inputiso1p_1

FIT       := build/fit/$(CORNER)
HOLD      := build/holdout/$(CORNER)
CELLDIR   := build/lib/$(CORNER)/cells
LIBRARY   := build/lib/$(CORNER)/ivcornerfit__$(CORNER).lib
SOURCES   := $(wildcard src/ivcornerfit/*.py src/ivcornerfit/*.toml src/ivcornerfit/decks/*)
STAMP     := $(VENV)/.installed

REPORT    := build/reports/$(CORNER).md
HANDCHECK := build/handcheck/$(CORNER).json
HANDCELLS := $(CELLS:%=$(FIT)/%.json)

.PHONY: all venv test lib holdout check-cells check-theta check-hand report signoff sample clean \
        slew-form
.DELETE_ON_ERROR:

# fits and verdicts are records, never removed as intermediate files
.SECONDARY:

all: lib

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

venv: $(STAMP)

$(STAMP): pyproject.toml
	scripts/install-tools
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

test: $(STAMP)
	$(PY) -m pytest -v

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

# Every cell's stage parameters are fitted against the reference inverter's
# tau and effort, so its fit comes first at each corner.
$(FIT)/$(REFERENCE).json: $(SOURCES) | $(STAMP)
	$(IVCF) characterise $(REFERENCE) --corner $(CORNER)

$(FIT)/%.json: $(FIT)/$(REFERENCE).json $(SOURCES) | $(STAMP)
	$(IVCF) characterise $* --corner $(CORNER)

$(HOLD)/%.json: $(FIT)/%.json
	$(IVCF) holdout $* --corner $(CORNER)

$(CELLDIR)/%.status: $(HOLD)/%.json
	$(IVCF) liberty $* --corner $(CORNER)

$(LIBRARY): $(CELLS:%=$(CELLDIR)/%.status)
	$(IVCF) merge --corner $(CORNER) --output $@

holdout: $(CELLS:%=$(HOLD)/%.json)

lib: $(LIBRARY)

# Rewrite every cell's Liberty and the merged library from the records already
# built. No source is a prerequisite, so a change to the writer alone
# re-characterises nothing. The cells come from cells.toml, as merge reads
# them, so no stale one-cell file of a cell missing from CELLS is merged.
.PHONY: relib
relib:
	cells=$$($(IVCF) cells) && for cell in $$cells; do \
	    $(IVCF) liberty $$cell --corner $(CORNER) || exit 1; done
	$(IVCF) merge --corner $(CORNER) --output $(LIBRARY)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check-cells: $(LIBRARY)
	$(IVCF) read-check $(wildcard $(CELLDIR)/*.lib) $(LIBRARY)

check-theta: $(LIBRARY)
	$(IVCF) second-route --corner $(CORNER)

# Hand checks of tau_P and of the path sum, each against its own ngspice run.
# A failed check leaves no record, so the report cannot be written from it.
check-hand: $(HANDCHECK)

$(HANDCHECK): $(HANDCELLS)
	$(IVCF) hand-check --corner $(CORNER)

report: $(REPORT)

$(REPORT): $(LIBRARY) $(HANDCHECK)
	@mkdir -p $(dir $@)
	$(IVCF) report --corner $(CORNER) --output $@

signoff: $(LIBRARY)
	signoff run signoff/ivcornerfit.toml

# the one-stage against two-stage study of the slew term, read from the build
SLEWCELLS := sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__lpflow_isobufsrc_2 \
             sky130_fd_sc_hd__lpflow_inputiso1p_1

slew-form: $(SLEWCELLS:%=$(HOLD)/%.json)
	PYTHONPATH=src $(PY) scripts/slew_form_study.py $(SLEWCELLS) --corner $(CORNER) \
	    --output reports/slew_form_$(CORNER).md

# committed samples, refreshed from a build
sample: $(LIBRARY) $(REPORT)
	cp $(LIBRARY) lib/
	cp $(REPORT) reports/

clean:
	rm -rf build/fit build/holdout build/lib build/runs build/handcheck
