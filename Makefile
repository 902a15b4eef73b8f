PYTHON ?= python3
VENV := .venv
BIN := $(CURDIR)/$(VENV)/bin
export PATH := $(BIN):$(PATH)
export PDK ?= ihp-sg13g2
export OMP_NUM_THREADS := 1

CONFIG := signoff/cml_la.toml
SPEC := specs/cml_la.toml
# the peaking choice and the stage sizes that SPEC names, so that a missing one stops the build by name
SIZES := specs/cml_la.sizes.toml
STAGES := cml_stage1 cml_stage2 cml_stage3

.PHONY: all venv tables build views signoff test spiral-check check pending clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

venv: $(VENV)/.installed

# gm/ID tables of single fingers of sg13_lv_nmos, one file per corner, built again when the generator, the model's
# finger limit or the kit's MOS models change
GMID_CORNERS := tt27 ss85 ff-40 ss-40 ff85 sf85 fs-40
GMID_TABLES := $(GMID_CORNERS:%=build/gmid/%.npz)
# nproc obeys OMP_NUM_THREADS, which is exported as 1 above
GMID_JOBS ?= $(shell n=$$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc); echo $$(( n < 3 ? n : 3 )))
KIT_MOS_MODELS := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib \
	$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_*.lib)

$(GMID_TABLES) &: src/pember_peak/tables/gmid.py src/pember_peak/simulation/ngspice.py \
		src/pember_peak/inputs/sizes.py $(KIT_MOS_MODELS) | $(VENV)/.installed
	$(BIN)/python -m pember_peak.tables.gmid build --out build/gmid --jobs $(GMID_JOBS)

tables: $(GMID_TABLES)

# signoff holds the committed views and benches to these fresh ones
build: venv tables $(SPEC) $(SIZES)
	$(BIN)/pember-peak build $(SPEC) --views build/cells --models build/models --benches build/benches \
		--lef build/lef --veriloga build/veriloga
	$(BIN)/python -m pember_peak.outputs.veriloga compile build/veriloga build/osdi
	$(BIN)/python -m pember_peak.outputs.merge --cells build/cells --lef build/lef --veriloga build/veriloga \
		--models build/models --out build/views
	$(BIN)/python -m pember_peak.extraction.extract spiral
	for cell in $(STAGES); do $(BIN)/python -m pember_peak.extraction.extract $$cell --parasitics rc || exit 1; done

# the committed per-cell views written again, then merged into one view of each kind in build/views
views: venv $(SPEC) $(SIZES)
	$(BIN)/pember-peak build $(SPEC)
	$(BIN)/python -m pember_peak.outputs.merge

signoff: build
	signoff run $(CONFIG)

test: venv tables
	$(BIN)/python -m pytest -q

# every spiral of the built spiral cell held to stage 1's coil in the specification
spiral-check: venv $(SPEC) $(SIZES)
	$(BIN)/python -m pember_peak.spirals.check build/gds/spiral.gds $(SPEC)

# drc and lvs of the stage over a covering set of the sizing's range; minutes, so not part of check
.PHONY: range-sweep
range-sweep: venv
	$(BIN)/python studies/stage_range.py

# the stage's extracted wiring over the covering set, fitted for the chain's small-signal model; outside check
.PHONY: wiring-fit
wiring-fit: venv
	$(BIN)/python studies/wiring_fit.py

# the stage's extracted wire resistance over the covering set at each style, fitted for the chain's model; outside check
.PHONY: resistance-fit
resistance-fit: venv
	$(BIN)/python studies/resistance_fit.py

# the bandwidth ordering of peaking cases A to F on the reference device, symbolic and in ngspice, in about a minute
.PHONY: case-order
case-order: venv
	$(BIN)/python studies/case_order.py

# stage 1's input offset from the kit's mismatch terms against a 40-sample Monte Carlo at tt, in about 30 s
.PHONY: offset-mc
offset-mc: venv
	$(BIN)/python studies/offset_mc.py

# the extracted and schematic figures of three-stage chains at chosen points of the range, at every corner; minutes
.PHONY: stage-points
stage-points: venv
	$(BIN)/python studies/stage_points.py

# the chain model's stage figures against the extracted stage points, in seconds
.PHONY: model-check
model-check: tables
	$(BIN)/python studies/model_check.py

# each cell's datasheet rows from the last whole run of the config, at COMMIT, the commit whose tree made it
.PHONY: datasheet
datasheet: venv
	@test -n "$(COMMIT)" || { echo "make datasheet: name the commit that made the run, COMMIT=..." >&2; exit 2; }
	$(BIN)/python -m pember_peak.outputs.datasheet build/signoff/$(basename $(notdir $(CONFIG))) \
		--command "signoff run $(CONFIG)" --commit $(COMMIT)

pending:
	@echo "signoff/pending, what is not met yet:"
	@grep -vE '^\s*(#|$$)' signoff/pending

# the printout of pending comes first, so that signoff's verdict is the last line
check: test build spiral-check pending
	signoff run $(CONFIG)

clean:
	rm -rf build
