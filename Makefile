# ----------------------------------------------------------------------------
# Makefile    characterisation, audit, holdout and Liberty per corner
# ----------------------------------------------------------------------------

PYTHON    ?= python3.11
VENV      := build/venv
PY        := $(VENV)/bin/python
IVCF      := PYTHONPATH=src $(PY) -m ivcornerfit

# numeric libraries on one thread
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS      = 1
export MKL_NUM_THREADS      = 1

CORNER     ?= tt_025C_1v80
VALIDATION := tt_025C_1v80
BUILD      ?= build
REFERENCE  := sky130_fd_sc_hd__lpflow_clkinvkapwr_1
CELLS     := sky130_fd_sc_hd__lpflow_clkinvkapwr_1 \
             sky130_fd_sc_hd__lpflow_clkinvkapwr_4 \
             sky130_fd_sc_hd__lpflow_clkinvkapwr_16 \
             sky130_fd_sc_hd__lpflow_clkbufkapwr_8 \
             sky130_fd_sc_hd__lpflow_isobufsrc_2 \
             sky130_fd_sc_hd__lpflow_inputiso1p_1

FIT       := $(BUILD)/fit/$(CORNER)
AUDIT     := $(BUILD)/audit/$(CORNER)
HOLD      := $(BUILD)/holdout/$(CORNER)
CELLDIR   := $(BUILD)/lib/$(CORNER)/cells
LIBRARY   := $(BUILD)/lib/$(CORNER)/ivcornerfit__$(CORNER).lib
PRIORFIT  := $(BUILD)/fit/$(VALIDATION)
SOURCES   := $(wildcard src/ivcornerfit/*.py src/ivcornerfit/*.toml src/ivcornerfit/decks/*)
STAMP     := $(VENV)/.installed

REPORT    := build/reports/$(CORNER).md
HANDCHECK := build/handcheck/$(CORNER).json
HANDCELLS := $(CELLS:%=$(CELLDIR)/%.status)

.PHONY: all venv test lib proof audit holdout check-runs check-theta check-hand report signoff \
        sample clean slew-form FORCE
.DELETE_ON_ERROR:

# fits and verdicts are records, never removed as intermediate files
.SECONDARY:

all: lib

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

venv: $(STAMP)

$(STAMP): pyproject.toml constraints.txt
	scripts/install-tools
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -c constraints.txt -e '.[test]'
	touch $@

# One pytest worker per core. An idle worker takes queued tests from a busy
# one, because a few refits and replays take far longer than the rest.
test: $(STAMP)
	$(PY) -m pytest -v -n auto --dist worksteal

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

# training counts per arc, without and with the prior (default 36 and the
# sampler's PRIOR_POINTS)
POINTS       ?=
PRIOR_POINTS ?=
# the prior: auto (the validation corner's fit in this build), none, or a
# folder of fit records
PRIOR        ?= auto
# the slow-input form of the slew term, ratio or load (the flow's default)
SLOW_FORM    ?=
training   = $(if $(POINTS),--points $(POINTS)) $(if $(PRIOR_POINTS),--prior-points $(PRIOR_POINTS)) \
             --prior $(if $(filter auto none,$(PRIOR)),$(PRIOR),$(PRIOR)/$(1).json) \
             $(if $(SLOW_FORM),--slow-form $(SLOW_FORM))

# A cell can be characterised from a netlist of its own, given as
# NETLIST_<cell>=FILE, while its audit and holdout still run the kit's. The
# file's path and sha256 are kept in a record per cell, so a new file or an
# edit of it characterises that cell again, and so does a return to the
# kit's. A cell that never had a netlist of its own has no record.
netlist        = $(NETLIST_$(1))
options        = $(call training,$(1))$(if $(call netlist,$(1)), --netlist $(call netlist,$(1)))
netlist_record = $(FIT)/$(1).netlist
netlist_digest = $(if $(wildcard $(1)),$(firstword $(shell sha256sum $(1))),\
                 $(error netlist $(1) does not exist))
netlist_text   = $(if $(call netlist,$(1)),$(call netlist,$(1)) $(call netlist_digest,$(call netlist,$(1))),kit)

# At a new corner each cell carries its fit at the validation corner, so that
# fit comes first, from its own make.
# The validation corner always trains at its own default count and from the
# kit's netlist, because a fit from a changed netlist never becomes a prior.
# A prior fit last made from another netlist is therefore made again.
# $(MAKE) is written out in each recipe, since make treats a recipe as a
# recursive make only where it names $(MAKE) itself.
ifneq ($(CORNER),$(VALIDATION))
VALIDATION_MAKE := CORNER=$(VALIDATION) BUILD=$(BUILD) POINTS= PRIOR_POINTS= PRIOR=auto \
                   $(foreach variable,$(filter NETLIST_%,$(.VARIABLES)),$(variable)=)

$(PRIORFIT)/$(REFERENCE).json: $(SOURCES) | $(STAMP)
	$(MAKE) $(VALIDATION_MAKE) $@

$(PRIORFIT)/%.json: $(PRIORFIT)/$(REFERENCE).json $(SOURCES) | $(STAMP)
	$(MAKE) $(VALIDATION_MAKE) $@

$(foreach cell,$(CELLS),$(if $(filter-out kit,$(file < $(PRIORFIT)/$(cell).netlist)),\
    $(eval $(PRIORFIT)/$(cell).json: FORCE)))

ifeq ($(PRIOR),auto)
PRIORDEPS := $(PRIORFIT)/%.json
endif
endif

# The training settings and each netlist record are written only when their
# text changes, so a change characterises again. The texts are compared as
# the Makefile is read, because under make -n a recipe that would run counts
# as a change.
SETTINGS      := $(FIT)/training.settings
SETTINGS_TEXT := $(strip $(call training,CELL))

ifneq ($(strip $(file < $(SETTINGS))),$(SETTINGS_TEXT))
$(SETTINGS): FORCE
endif

$(SETTINGS):
	@mkdir -p $(@D)
	@echo "$(SETTINGS_TEXT)" > $@

define netlist_rules
ifneq ($$(strip $$(file < $(call netlist_record,$(1)))),$(call netlist_text,$(1)))
$(call netlist_record,$(1)): FORCE
endif
$(FIT)/$(1).json: $(call netlist_record,$(1))
endef

$(foreach cell,$(CELLS),$(if $(call netlist,$(cell))$(wildcard $(call netlist_record,$(cell))),\
    $(eval $(call netlist_rules,$(cell)))))

$(FIT)/%.netlist:
	@mkdir -p $(@D)
	@echo "$(call netlist_text,$*)" > $@

# Every cell's stage parameters are fitted against the reference inverter's
# tau and effort, so its fit comes first at each corner.
$(FIT)/$(REFERENCE).json: $(if $(PRIORDEPS),$(PRIORFIT)/$(REFERENCE).json) $(SOURCES) $(SETTINGS) \
                          | $(STAMP)
	$(IVCF) characterise $(REFERENCE) --corner $(CORNER) --build $(BUILD) $(call options,$(REFERENCE))

$(FIT)/%.json: $(FIT)/$(REFERENCE).json $(PRIORDEPS) $(SOURCES) $(SETTINGS) | $(STAMP)
	$(IVCF) characterise $* --corner $(CORNER) --build $(BUILD) $(call options,$*)

$(AUDIT)/%.json: $(FIT)/%.json
	$(IVCF) audit $* --corner $(CORNER) --build $(BUILD)

$(HOLD)/%.json: $(FIT)/%.json
	$(IVCF) holdout $* --corner $(CORNER) --build $(BUILD)

# make lib writes a cell that its audit accepts. With PROOF set, the holdout
# must accept it too. Every status is then written again, because one left by
# make lib can be newer than a holdout record of an earlier run.
ifdef PROOF
JUDGED    := $(AUDIT)/%.json $(HOLD)/%.json FORCE
PROOFFLAG := --proof
else
JUDGED    := $(AUDIT)/%.json
PROOFFLAG :=
endif

$(CELLDIR)/%.status: $(JUDGED)
	$(IVCF) liberty $* --corner $(CORNER) --build $(BUILD) $(PROOFFLAG)

$(LIBRARY): $(CELLS:%=$(CELLDIR)/%.status)
	$(IVCF) merge --corner $(CORNER) --build $(BUILD) --output $@ $(PROOFFLAG)

audit: $(CELLS:%=$(AUDIT)/%.json)

holdout: $(CELLS:%=$(HOLD)/%.json)

lib: $(LIBRARY)

proof:
	$(MAKE) lib PROOF=1

# Every corner of CORNERS in proof. The validation corner comes first, and
# the new corners then run side by side, because each carries its fits.
CORNERS    ?= $(CORNER)
NEWCORNERS  = $(filter-out $(VALIDATION),$(CORNERS))

.PHONY: proof-corners
proof-corners:
	$(if $(filter $(VALIDATION),$(CORNERS)),$(MAKE) proof CORNER=$(VALIDATION))
	$(if $(NEWCORNERS),$(MAKE) $(NEWCORNERS:%=proof-at-%))

proof-at-%:
	$(MAKE) proof CORNER=$*

FORCE:

# Rewrite every cell's Liberty and the merged library from the records already
# built. No source is a prerequisite, so a change to the writer alone
# re-characterises nothing. The cells come from cells.toml, as merge reads
# them, so no stale one-cell file of a cell missing from CELLS is merged.
.PHONY: relib
relib:
	cells=$$($(IVCF) cells) && for cell in $$cells; do \
	    $(IVCF) liberty $$cell --corner $(CORNER) --build $(BUILD) $(PROOFFLAG) || exit 1; done
	$(IVCF) merge --corner $(CORNER) --build $(BUILD) --output $(LIBRARY) $(PROOFFLAG)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The records' run counts against the cache entries, for a build made from an
# empty cache. Every corner of CORNERS is counted, and the validation
# corner's fits always.
check-runs: $(LIBRARY)
	$(IVCF) run-counts --build $(BUILD) --corners $(sort $(CORNERS) $(VALIDATION))

# A failing theta row is a listed miss while signoff/pending names it, and a
# row listed there that passes fails the check.
check-theta: $(LIBRARY)
	$(IVCF) second-route --corner $(CORNER) --pending signoff/pending

# Hand checks of tau_P and of the path sum, each against its own ngspice run.
# A failed check leaves no record, so the report cannot be written from it.
check-hand: $(HANDCHECK)

$(HANDCHECK): $(HANDCELLS) $(SOURCES) signoff/pending
	$(IVCF) hand-check --corner $(CORNER) --pending signoff/pending

report: $(REPORT)

$(REPORT): $(LIBRARY) $(HANDCHECK)
	@mkdir -p $(dir $@)
	$(IVCF) report --corner $(CORNER) --output $@

# The merged libraries take the whole sign-off, and the one-cell files its
# liberty check in a variant of the same configuration.
CELLS_VARIANT := -D part=-cells -D 'libraries=cells/*.lib' --only liberty

signoff: $(LIBRARY)
	signoff run signoff/ivcornerfit.toml $(CELLS_VARIANT)
	signoff run signoff/ivcornerfit.toml

# signoff's liberty check of one built corner, any corner, from
# configurations that name the cells written there
CORNER_CONFIG := $(BUILD)/signoff-config

.PHONY: signoff-corner
signoff-corner: $(LIBRARY)
	$(IVCF) signoff-config --corner $(CORNER) --build $(BUILD) --output $(CORNER_CONFIG)
	signoff run $(CORNER_CONFIG)/ivcornerfit_$(CORNER).toml --only liberty
	signoff run $(CORNER_CONFIG)/ivcornerfit_$(CORNER)_cells.toml --only liberty

# the one-stage against two-stage study of the slew term, read from the build
SLEWCELLS := sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__lpflow_isobufsrc_2 \
             sky130_fd_sc_hd__lpflow_inputiso1p_1

slew-form: $(SLEWCELLS:%=$(HOLD)/%.json)
	PYTHONPATH=src $(PY) scripts/slew_form_study.py $(SLEWCELLS) --corner $(CORNER) \
	    --output reports/slew_form_$(CORNER).md

# the slow-input forms on the recorded cases
SLOWCASES := tests/cases/sf_100C_1v65_slow_input.json tests/cases/ff_125C_1v95_slow_input.json

.PHONY: slow-input
slow-input: $(STAMP)
	PYTHONPATH=src $(PY) scripts/slow_input_study.py $(SLOWCASES) --output reports/slow_input.md

# The sparsity study: every cell trained at each cap and judged on the full
# holdout, in a build of its own per corner, arm and cap. The runs come from
# the shared cache, and the prior arm carries the validation corner's fits of
# this build.
STUDY         := build/study
STUDY_CORNERS := tt_025C_1v80 tt_025C_1v50 ss_125C_1v60
CAPS          := 12 16 20 24 28 32 36
study_arms     = plain $(if $(filter $(VALIDATION),$(1)),,prior)
STUDY_BUILDS  := $(foreach corner,$(STUDY_CORNERS),$(foreach arm,$(call study_arms,$(corner)),\
                 $(foreach cap,$(CAPS),$(STUDY)/$(corner)/$(arm)-$(cap))))
study_part     = $(word $(2),$(subst -, ,$(subst /, ,$(1))))

.PHONY: study
study: $(STUDY_BUILDS:%=%/done)
	PYTHONPATH=src $(PY) scripts/sparsity_study.py --study $(STUDY) --corners $(STUDY_CORNERS) \
	    --command "make study" --commit $$(git rev-parse --short HEAD) --output reports/sparsity.md

$(STUDY)/%/done: $(CELLS:%=$(BUILD)/fit/$(VALIDATION)/%.json)
	mkdir -p $(STUDY)/$* && ln -sfn $(abspath $(BUILD)/cache) $(STUDY)/$*/cache
	$(MAKE) holdout BUILD=$(STUDY)/$* CORNER=$(call study_part,$*,1) \
	    POINTS=$(call study_part,$*,3) PRIOR_POINTS=$(call study_part,$*,3) \
	    PRIOR=$(if $(filter prior,$(call study_part,$*,2)),$(BUILD)/fit/$(VALIDATION),none)
	touch $@

# The corner study: every cell at each corner of one set of
# scripts/corner_sets.toml, once per arm, in a build of its own that shares the
# run cache. Each build runs make lib, keeps the cells' status files in use/,
# and then runs make proof. An arm is plain-N (no prior, N runs) or prior-N (the
# validation corner's fits of this build, N runs with the prior). The report
# sets beside its figures those of the study before the convergence repair
# (EARLIER, a copy of reports/corners.json as committed at f176dc2, which
# make corners wrote at 8642dc5).
CORNER_SETS  := scripts/corner_sets.toml
CORNER_STUDY := build/corners
CORNER_ARMS  := plain-36 prior-20 prior-36
SET          ?= choosing
STUDY_SETS   ?= choosing
EARLIER      ?= reports/corners_before_repair.json
EARLIER_TEXT ?= before the convergence repair
CORNER_PY     = PYTHONPATH=src $(PY) scripts/corner_study.py
arm_options   = BUILD=$(CORNER_STUDY)/$(1) CORNER=$(call study_part,$(1),1) \
                $(if $(filter prior,$(call study_part,$(1),2)),\
                PRIOR=$(abspath $(BUILD)/fit/$(VALIDATION)) POINTS= PRIOR_POINTS=$(call study_part,$(1),3),\
                PRIOR=none POINTS=$(call study_part,$(1),3) PRIOR_POINTS=)

.PHONY: corners corners-report
corners: $(CELLS:%=$(BUILD)/fit/$(VALIDATION)/%.json)
	corners=$$($(CORNER_PY) corners --sets $(CORNER_SETS) --set $(SET)) && \
	    $(MAKE) $$(for corner in $$corners; do for arm in $(CORNER_ARMS); do \
	        echo $(CORNER_STUDY)/$$corner/$$arm/done; done; done)
	$(MAKE) corners-report

corners-report:
	$(CORNER_PY) report --sets $(CORNER_SETS) --study $(CORNER_STUDY) --arms $(CORNER_ARMS) \
	    --run $(STUDY_SETS) --command-text "make corners" --commit $$(git rev-parse --short HEAD) \
	    --output reports/corners.md --summary reports/corners.json \
	    $(if $(EARLIER),--earlier $(EARLIER) --earlier-text "$(EARLIER_TEXT)")

# A build keeps going past a cell that fails, because a corner whose
# reference inverter cannot be fitted is a result of the study. The study's
# script reads every status and record and fails on any that is missing.
$(CORNER_STUDY)/%/done: FORCE
	mkdir -p $(CORNER_STUDY)/$* && ln -sfn $(abspath $(BUILD)/cache) $(CORNER_STUDY)/$*/cache
	rm -rf $(CORNER_STUDY)/$*/holdout $(CORNER_STUDY)/$*/use $(CORNER_STUDY)/$*/lib
	-$(MAKE) -k lib $(call arm_options,$*)
	mkdir -p $(CORNER_STUDY)/$*/use
	-cp $(CORNER_STUDY)/$*/lib/$(call study_part,$*,1)/cells/*.status $(CORNER_STUDY)/$*/use/
	-$(MAKE) -k proof $(call arm_options,$*)
	touch $@

# committed samples, refreshed from a build
sample: $(LIBRARY) $(REPORT)
	cp $(LIBRARY) lib/
	cp $(REPORT) reports/

clean:
	rm -rf build/fit build/audit build/holdout build/lib build/runs build/handcheck
