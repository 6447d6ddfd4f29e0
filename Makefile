# ----------------------------------------------------------------------------
# Makefile  Characterisation flow of the chelm library
# ----------------------------------------------------------------------------
PYTHON  ?= .venv/bin/python
# the sources of this tree, not the editable install, so that a patched copy runs as patched
CHELM   ?= PYTHONPATH=src $(PYTHON) -m chelm.cli
CORNER  ?= tt_025C_1v80
CELLS   ?= cells/lpflow6.txt
# cells characterised again, by default all of CELLS
REBUILD ?= $(CELLS)
BUILD   ?= build
OUT     ?= $(BUILD)/lib
# the rule of chelm lib --out: OUT/CORNER, or OUT itself where it ends in the corner
OUTDIR   = $(patsubst %/,%,$(OUT))
LIB      = $(if $(filter $(CORNER),$(notdir $(OUTDIR))),$(OUTDIR),$(OUTDIR)/$(CORNER))
# out folder of the signoff run that judged the corner's library (CI's set of signoff/tt is chelm-tt)
SIGNOFF ?= $(BUILD)/signoff/chelm-$(firstword $(subst _, ,$(CORNER)))
BUILT    = $(shell awk '$$2 == "built" {print $$1}' $(CELLS))
REBUILT  = $(shell awk '$$2 == "built" {print $$1}' $(REBUILD))

CORNERS ?= tt_025C_1v80 ff_n40C_1v95 ss_100C_1v60

.PHONY: all venv discover sample fit lib check synth toggle paths report kit-report study study-steps test clean

all: venv
	for corner in $(CORNERS); do $(MAKE) lib check report CORNER=$$corner || exit 1; done

# Environment
venv: .venv/bin/chelm
.venv/bin/chelm: pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# Flow
discover: venv
	$(if $(filter-out $(BUILT),$(REBUILT)),$(error REBUILD $(REBUILD) holds cells that are no built cell of $(CELLS): $(filter-out $(BUILT),$(REBUILT))))
	$(CHELM) --build $(BUILD) discover $(REBUILT)

sample: discover
	$(CHELM) --build $(BUILD) sample --cells $(REBUILD) --corner $(CORNER)

fit: sample
	$(CHELM) --build $(BUILD) fit --cells $(REBUILD) --corner $(CORNER)

# The merge takes the Liberty file of every built cell of CELLS that the corner
# holds, so the cells that REBUILD leaves out keep the files of their last build.
# judged.json, omitted.json and the leakage fit then hold the rebuilt cells only,
# and check fails on the others until the whole list is built again.
lib: fit
	$(CHELM) --build $(BUILD) lib --cells $(REBUILD) --corner $(CORNER) --out $(OUT)
	@files="$$(for cell in $(BUILT); do [ ! -f $(LIB)/$$cell.lib ] || echo $(LIB)/$$cell.lib; done)"; \
	if [ -n "$$files" ]; then \
	    echo "$(CHELM) merge $(LIB)/chelm.lib ..."; \
	    $(CHELM) merge $(LIB)/chelm.lib $$files; \
	else \
	    rm -f $(LIB)/chelm.lib; \
	    echo "corner $(CORNER) left out: no cell has a written arc"; \
	fi

# Own checks on the written library
check: venv
	$(CHELM) --build $(BUILD) check written --cells $(CELLS) --corner $(CORNER) --lib $(OUT)
	$(CHELM) --build $(BUILD) check capacitance --cells $(CELLS) --corner $(CORNER) --lib $(OUT)
	$(CHELM) --build $(BUILD) check leakage --cells $(CELLS) --corner $(CORNER)
	$(CHELM) --build $(BUILD) check toggle --cells $(CELLS) --corner $(CORNER) --lib $(OUT)
	$(CHELM) --build $(BUILD) check lowpower --cells $(CELLS) --corner $(CORNER) --lib $(OUT)
	$(CHELM) --build $(BUILD) check paths --cells $(CELLS) --corner $(CORNER) --lib $(OUT)
	$(CHELM) --build $(BUILD) check synth --corner $(CORNER) --lib $(OUT)
	$(CHELM) --build $(BUILD) check playback --cells $(CELLS) --corner $(CORNER)

# Yosys maps the design of synth/ with the written library alone
synth: venv
	$(CHELM) --build $(BUILD) check synth --corner $(CORNER) --lib $(OUT)

# The toggle check alone, as the planted when fault runs it
toggle: venv
	$(CHELM) --build $(BUILD) check toggle --cells $(CELLS) --corner $(CORNER) --lib $(OUT)

# The path check alone, as the planted pin charge fault runs it
paths: venv
	$(CHELM) --build $(BUILD) check paths --cells $(CELLS) --corner $(CORNER) --lib $(OUT)

# Reports against the kit. The arcs report gates nothing; the leakage report fails
# where signoff/pending does not list exactly the states outside its bound.
report: discover
	$(CHELM) --build $(BUILD) report arcs --cells $(CELLS) --corner $(CORNER)
	$(CHELM) --build $(BUILD) report leakage --cells $(CELLS) --corner $(CORNER) --lib $(OUT)

# Delays and slews of signoff's last run against the kit's tables, and leakage
kit-report: venv
	$(CHELM) --build $(BUILD) report kit --cells $(CELLS) --corner $(CORNER) --lib $(OUT) \
	    --signoff $(SIGNOFF)

# Model study on the grid decks, and the step study of the arc decks (not part of CI)
study: fit
	$(CHELM) --build $(BUILD) sample --grid --cells $(CELLS) --corner $(CORNER)
	$(CHELM) --build $(BUILD) study --cells $(CELLS) --corner $(CORNER)

study-steps: fit
	$(CHELM) --build $(BUILD) study --steps --cells $(CELLS) --corner $(CORNER)

# pytest's temporary folders go under the build folder of the run, not into the
# user's shared folder in /tmp
test: venv
	mkdir -p $(BUILD)
	$(PYTHON) -m pytest -q --basetemp=$(abspath $(BUILD))/pytest

clean:
	rm -rf $(BUILD)
