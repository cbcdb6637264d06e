PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
SAMPLE := --cells cells/flavours.yaml --temps 25 --vdd 1.8 --out build/lib

.PHONY: sample test signoff clean

$(BIN)/idle-leakage-lib: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

sample: $(BIN)/idle-leakage-lib
	$(BIN)/idle-leakage-lib char $(SAMPLE) -j $(JOBS)

test: sample
	$(BIN)/python -m pytest -q
	$(MAKE) signoff

signoff:
	$(BIN)/python -m idle_leakage_lib.pending signoff/pending
	signoff run signoff/hvt.toml
	signoff run signoff/lvt.toml

clean:
	rm -rf build
