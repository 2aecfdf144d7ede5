# unwound-rc
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CORNER ?= typ_1p20V_25C
SAMPLE_CELLS := sg13g2_inv_1 sg13g2_dlhq_1

.PHONY: setup characterise check test rebuild signoff pending clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

characterise: setup
	$(PYTHON) -m unwound_rc.cli characterise --corner $(CORNER)

check: pending test rebuild signoff

pending: setup
	$(PYTHON) -m unwound_rc.pending signoff/pending

test: setup
	$(PYTHON) -m pytest -v

rebuild: setup
	$(PYTHON) -m unwound_rc.cli characterise --corner typ_1p20V_25C --cells $(SAMPLE_CELLS) \
		--lib-dir build/lib --build build --no-merge
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m unwound_rc.stage_bench decks --out build/benches
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m unwound_rc.sequential_bench decks --out build/benches
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m unwound_rc.ring_bench decks --out build/benches

signoff:
	signoff run signoff/unwound.toml

clean:
	rm -rf build
