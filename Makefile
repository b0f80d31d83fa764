# Tekquad

CORNER ?= tt
RATE ?= 2800
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
# one BLAS thread a Python process, as one thread an ngspice run
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

DECKS := ringcell div567 pump vcforce bias loop_behavioural
FIT := build/fit/$(CORNER)/params.json
CODES := build/cocotb/$(CORNER).json

# the drawn ring core and sign-off's extraction of it, which every target that simulates the ring includes
GDS := build/gds/ring_core.gds
RING := build/extracted/netlists/ring_core.spice
# what the model's parameters and the logic's codes are made from
BLOCKS := $(wildcard spice/*.sp) $(RING)
LOGIC := $(wildcard rtl/*.sv) $(wildcard tests/logic/*)

.PHONY: setup loop loop-two benches fit cocotb model opsweep mismatch crossings mismatch-tables comparison gds extracted ring_gds flow sweep plots test clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# whole transistor loop, on the extracted ring
loop: setup $(RING)
	$(PYTHON) benches/loop.py --corner $(CORNER) --rate $(RATE) --run whole

# the settling run and the ten transistor cycles, as sign-off runs them; LOCK_RUN=whole runs the whole loop in
# place of the settling run
LOCK_RUN ?= settling
loop-two: setup $(RING)
	$(PYTHON) benches/loop.py --corner $(CORNER) --rate $(RATE) --run two --lock-run $(LOCK_RUN)

benches: setup $(RING)
	@for deck in $(DECKS); do \
	    echo "benches: $$deck at $(CORNER)"; \
	    $(PYTHON) benches/run_deck.py benches/$$deck.sp --corner $(CORNER) || exit 1; \
	done
	$(PYTHON) benches/run_deck.py benches/vtoi.sp --corner $(CORNER)
	SIGNOFF_DIR=build/benches/vtoi/$(CORNER) $(PYTHON) benches/vtoi_margin.py
	$(PYTHON) benches/vco.py --corner $(CORNER)
	$(PYTHON) benches/filter.py --corner $(CORNER)
	$(PYTHON) benches/div2.py --corner $(CORNER)
	$(PYTHON) benches/lockdet.py --corner $(CORNER)

fit: setup $(RING)
	$(PYTHON) model/fit.py --corner $(CORNER) --out $(FIT)

# refit when a block, the drawn ring or the fit changes
$(FIT): $(BLOCKS) model/fit.py
	$(MAKE) fit CORNER=$(CORNER)

cocotb: setup $(FIT)
	$(PYTHON) tests/logic/run_cocotb.py --params $(FIT) --out $(CODES)

# choose the codes again when the parameters or the logic change
$(CODES): $(FIT) $(LOGIC)
	$(MAKE) cocotb CORNER=$(CORNER)

model: setup $(FIT) $(CODES)
	$(PYTHON) benches/model.py --corner $(CORNER) --params $(FIT) --codes $(CODES)

# operating point of the loop decks at every band and rate, outside CI, one ngspice a core
JOBS ?= $(shell nproc)
opsweep: setup $(RING)
	$(PYTHON) benches/opsweep.py --corners tt,ss,ff --jobs $(JOBS)

# the iq and buffer benches over mismatch samples on the extracted ring, outside CI, with each one's spread
SAMPLES ?= 30
mismatch: setup $(RING)
	signoff sim signoff/tekquad.toml iq buffer --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) \
	    --out build/mismatch/$(CORNER)
	$(PYTHON) benches/mismatch_summary.py build/mismatch/$(CORNER)/spec --samples $(SAMPLES)

# The next three targets record each run's commit and CPU time beside it, and their tables refuse runs of
# different trees, so commit first and leave tracked files alone until a target has ended. Each target
# writes its table into doc/ when it ends, so run them one after another or each in its own checkout.

# each block's shortest bench once at each crossing of the corner ranges, outside CI, and doc/crossings.md from
# the runs; a run that fails still leaves the others and the table, whose missing figures fail the target
CROSSINGS := tt_wcs tt_bcs ss_cold ff_hot
CROSSING_BENCHES ?= ringcell vtoi vco ringosc iq buffer pump filter model lockdet
crossings: gds
	@status=0; for crossing in $(CROSSINGS); do \
	    echo "crossings: $$crossing on the extracted ring"; \
	    $(PYTHON) benches/table_runs.py --out build/crossings/$$crossing --label "crossing $$crossing" -- \
	        signoff sim benches/crossings/$$crossing.toml $(CROSSING_BENCHES) -j $(JOBS) \
	        --out build/crossings/$$crossing/sim || status=1; \
	done; \
	$(PYTHON) benches/crossings_table.py --benches "$(CROSSING_BENCHES)" || status=1; \
	exit $$status

# iq and buffer over mismatch samples at each corner, outside CI, and doc/mismatch.md from the runs
MISMATCH_POINTS ?= tt:200 ss:30 ff:30
mismatch-tables: setup $(RING)
	@status=0; for point in $(MISMATCH_POINTS); do \
	    corner=$${point%%:*}; samples=$${point##*:}; \
	    echo "mismatch-tables: iq and buffer, $$samples samples at $$corner"; \
	    $(PYTHON) benches/table_runs.py --out build/mismatch-tables/$$corner --label "mismatch at $$corner" -- \
	        signoff sim signoff/tekquad.toml iq buffer --corner $$corner --samples $$samples -j $(JOBS) \
	        --out build/mismatch-tables/$$corner/sim || status=1; \
	    $(PYTHON) benches/mismatch_summary.py build/mismatch-tables/$$corner/sim/spec --samples $$samples \
	        || status=1; \
	done; \
	$(PYTHON) benches/mismatch_table.py --points "$(MISMATCH_POINTS)" || status=1; \
	exit $$status

# the ring-dependent rows on the bare schematic of the drawn ring and on its extraction, outside CI, and
# doc/comparison.md from the runs
COMPARISON_BENCHES ?= vtoi vco iq buffer pump model loop
comparison: setup $(RING)
	@status=0; for netlist in schematic extracted; do \
	    flag=$$(test $$netlist = schematic && echo --schematic); \
	    echo "comparison: $(COMPARISON_BENCHES) and ringosc on the $$netlist ring"; \
	    $(PYTHON) benches/table_runs.py --out build/comparison/$$netlist/tekquad --label "$$netlist ring" -- \
	        signoff sim signoff/tekquad.toml $(COMPARISON_BENCHES) $$flag -j $(JOBS) \
	        --out build/comparison/$$netlist/tekquad/sim || status=1; \
	    $(PYTHON) benches/table_runs.py --out build/comparison/$$netlist/ring_core --label "$$netlist ring core" -- \
	        signoff sim signoff/ring_core.toml ringosc $$flag -j $(JOBS) \
	        --out build/comparison/$$netlist/ring_core/sim || status=1; \
	done; \
	$(PYTHON) benches/comparison_table.py --benches "$(COMPARISON_BENCHES)" || status=1; \
	exit $$status

# plots of the last sign-off run; SOURCE names that run on every plot
SOURCE ?= sign-off run in build/signoff, schematic
plots: setup
	$(PYTHON) doc/plots.py --source "$(SOURCE)"

# drawn ring core and its sign-off
gds: setup
	$(PYTHON) layout/ring_core.py $(GDS)

$(GDS): layout/ring_core.py
	$(MAKE) gds

# sign-off's own extraction of the drawn ring, through its short ring oscillator bench at tt
extracted: $(RING)

$(RING): $(GDS) spice/ring_core.sp spice/ring_stage.sp signoff/ring_core.toml
	signoff sim signoff/ring_core.toml ringosc --corner tt --out build/extracted
	@test -f $@ || { echo "extracted: signoff sim left no $@"; exit 1; }
	@touch $@

ring_gds: gds
	$(PYTHON) layout/png.py $(GDS) doc/plots/ring_core_layout.png
	signoff run signoff/ring_core.toml
	$(MAKE) extracted && $(PYTHON) layout/net_caps.py $(RING)

# pll_ctrl through the stock OpenROAD flow into build/flow, with the bench's figures
flow: setup
	$(PYTHON) benches/flow.py

# long runs outside CI, recorded with their failures; ONLY picks kinds (loop, jitter, mismatch) or items
ONLY ?=
sweep: setup $(RING)
	$(PYTHON) benches/sweep.py --jobs $(JOBS) $(if $(ONLY),--only $(ONLY))

test: setup
	@echo "Unmet and unbuilt (signoff/pending):"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	$(MAKE) gds
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "test: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
