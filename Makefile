# Tekquad

CORNER ?= tt
RATE ?= 2800
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

DECKS := ringcell div567 pump vcforce bias loop_behavioural

.PHONY: setup loop benches fit model cocotb ring_gds sweep plots test signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER) --rate $(RATE)

benches: setup
	@for deck in $(DECKS); do \
	    echo "benches: $$deck at $(CORNER)"; \
	    $(PYTHON) benches/run_deck.py benches/$$deck.sp --corner $(CORNER) || exit 1; \
	done
	$(PYTHON) benches/vco.py --corner $(CORNER)
	$(PYTHON) benches/div2.py --corner $(CORNER)

plots: setup
	$(PYTHON) doc/plots.py

fit model cocotb ring_gds sweep:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

test: setup
	@echo "Unmet and unbuilt (signoff/pending):"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tekquad.toml

clean:
	rm -rf build
