PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
# the package is run from the project's folder, so that a copy of the project runs its own sources
CHAR := $(BIN)/python -m idle_leakage_lib.cli char -j $(JOBS)
PREDICT := $(BIN)/python -m idle_leakage_lib.cli predict -j $(JOBS)
# every library that char writes is timed, each cell at its flavour's committed indices
SAMPLE_CORNERS := hvt:25:1.80 hvt:100:1.80 hvt:125:1.95 lvt:-40:1.62 lvt:125:1.95 std:25:1.80 g5v0:25:5.0
CONFIGS := hvt hvt_100C hvt_hot std g5v0 lvt lvt_hot predicted
# a library that predict writes at a point the grid lacks, every cell timed at the point
PREDICTED := --temp 85 --vdd 1.70 --flavour lvt

.PHONY: sample grid predicted map check paths test signoff release benchmark fault-library fault-playback fault-compare fault-window clean

$(BIN)/idle-leakage-lib: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

sample: $(BIN)/idle-leakage-lib
	$(CHAR) --corners $(SAMPLE_CORNERS) --playback --out build/lib
	$(MAKE) grid
	$(MAKE) predicted

# the leakage grid of every flavour and cell at its lowest and nominal supply, which hold the predicted point,
# refined and judged at the fixed subset of CI: third points and midpoints along temperature at the nominal
# supply and along supply at the coldest and hottest temperature
GRID_VDD := 1.62 1.80 4.5 5.0
grid: $(BIN)/idle-leakage-lib
	$(CHAR) --vdd $(GRID_VDD) --refine nominal --no-libraries --out build/grid --reference build/grid/reference
	$(PREDICT) build/grid --against-runs --midpoints nominal --listed signoff/pending

predicted: $(BIN)/idle-leakage-lib
	$(PREDICT) build/grid $(PREDICTED) --against-runs --playback --out build/predicted

map: $(BIN)/idle-leakage-lib
	$(BIN)/python -m idle_leakage_lib.mapping --design tests/cases/alu4.v --top alu4 --out build/map \
	    --written build/lib/report.json --written build/predicted/report.json

# report_power's leakage against whole-netlist ngspice runs: of alu4, an RTL priority encoder (a loop over an integer,
# a bus and a parameter) and a 4-bit comparator with skewed and with fixed inputs on every written library; of a
# two-driver ebufn_2 bus on every library that holds ebufn_2, whose misses stand on the pending list; and of a netlist
# with pins tied to constants. CI draws 64 vectors of alu4 and of the comparator to keep within its time, the g5v0
# netlists costing most, and the release run enumerates every vector
CHECK_VECTORS ?= 64
WRITTEN_LIBRARIES := build/lib/g5v0_025C_5v00.lib build/lib/hvt_125C_1v95.lib build/lib/lvt_n40C_1v62.lib \
    build/lib/lvt_125C_1v95.lib build/lib/std_025C_1v80.lib build/predicted/lvt_085C_1v70.lib
BUS_LIBRARIES := $(WRITTEN_LIBRARIES)
BUS_DUTIES := tests/cases/ebufn_bus_050.txt tests/cases/ebufn_bus_090.txt
CMP4_DUTIES := tests/cases/cmp4_skewed.txt tests/cases/cmp4_fixed.txt
TIED_LIBRARIES := build/lib/std_025C_1v80.lib build/predicted/lvt_085C_1v70.lib
check: $(BIN)/idle-leakage-lib
	status=0; for library in $(BUS_LIBRARIES); do for duty in $(BUS_DUTIES); do \
	    $(BIN)/python -m idle_leakage_lib.cli check $$library --design tests/cases/ebufn_bus.v --duty $$duty \
	        --listed signoff/pending -j $(JOBS) || status=1; \
	done; done; \
	for library in $(WRITTEN_LIBRARIES); do \
	    $(BIN)/python -m idle_leakage_lib.cli check $$library --design tests/cases/alu4.v \
	        --duty tests/cases/alu4_duty.txt --vectors $(CHECK_VECTORS) -j $(JOBS) \
	        --json build/check/alu4_$$(basename $$library .lib).json || status=1; \
	    $(BIN)/python -m idle_leakage_lib.cli check $$library --design tests/cases/prienc.v \
	        --duty tests/cases/prienc_duty.txt --listed signoff/pending -j $(JOBS) \
	        --json build/check/prienc_$$(basename $$library .lib).json || status=1; \
	    for duty in $(CMP4_DUTIES); do \
	        $(BIN)/python -m idle_leakage_lib.cli check $$library --design tests/cases/cmp4.v --duty $$duty \
	            --vectors $(CHECK_VECTORS) -j $(JOBS) \
	            --json build/check/$$(basename $$duty .txt)_$$(basename $$library .lib).json || status=1; \
	    done; \
	done; \
	for library in $(TIED_LIBRARIES); do \
	    $(BIN)/python -m idle_leakage_lib.cli check $$library --design tests/cases/tied.v \
	        --duty tests/cases/tied_duty.txt -j $(JOBS) --json build/check/tied_$$(basename $$library .lib).json \
	        || status=1; \
	done; exit $$status

# whole timed paths: on each timed library of the sample, a chain of the cells that it times, in OpenSTA against
# an ngspice transient of the transistor chain, and again from the chain's SDF; and a chain through ebufn_2 on every
# timed library that holds it, as written, where OpenSTA adds Z's own capacitance to its load (a listed miss), and
# on a copy with every three-state output's capacitance at 0
PATHS := build/reference/hvt_025C_1v80.lib:chain build/lib/hvt_125C_1v95.lib:chain \
    build/lib/lvt_n40C_1v62.lib:chain build/lib/lvt_125C_1v95.lib:chain build/lib/std_025C_1v80.lib:chain \
    build/lib/g5v0_025C_5v00.lib:chain_g5v0 build/predicted/lvt_085C_1v70.lib:chain
EBUFN_PATHS := build/reference/hvt_025C_1v80.lib build/reference/hvt_100C_1v80.lib build/lib/hvt_125C_1v95.lib \
    build/lib/lvt_n40C_1v62.lib build/lib/lvt_125C_1v95.lib build/lib/std_025C_1v80.lib \
    build/lib/g5v0_025C_5v00.lib build/predicted/lvt_085C_1v70.lib
paths: $(BIN)/idle-leakage-lib
	status=0; for item in $(PATHS); do \
	    library=$${item%%:*}; chain=$${item##*:}; \
	    $(BIN)/python -m idle_leakage_lib.cli check $$library --paths --chain tests/cases/$$chain.v -j $(JOBS) \
	        --json build/check/paths_$$(basename $$library .lib).json || status=1; \
	done; \
	for library in $(EBUFN_PATHS); do stem=$$(basename $$library .lib); \
	    $(BIN)/python -m idle_leakage_lib.cli check $$library --paths --chain tests/cases/chain_ebufn.v \
	        --listed signoff/pending -j $(JOBS) --json build/check/paths_chain_ebufn_$$stem.json || status=1; \
	    $(BIN)/python -m idle_leakage_lib.cli check $$library --paths --chain tests/cases/chain_ebufn.v \
	        --three-state-capacitance-zero -j $(JOBS) \
	        --json build/check/paths_chain_ebufn_$${stem}_three_state_capacitance_0.json || status=1; \
	done; exit $$status

test: sample
	$(BIN)/python -m pytest -q
	$(MAKE) map
	$(MAKE) check
	$(MAKE) paths
	$(MAKE) signoff

signoff:
	$(BIN)/python -m idle_leakage_lib.pending signoff/pending
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

# outside CI: the default grid, refined at every third point, with playback and every named corner timed, and the
# whole midpoint gate
release: $(BIN)/idle-leakage-lib
	$(CHAR) --playback --out build/lib
	$(PREDICT) build/lib --against-runs --listed signoff/pending
	$(PREDICT) build/lib $(PREDICTED) --against-runs --playback --out build/predicted
	$(MAKE) map
	$(MAKE) check CHECK_VECTORS=2048
	$(MAKE) paths
	$(MAKE) signoff

# figures of a sample run that char made without stored logs
benchmark: $(BIN)/idle-leakage-lib
	$(BIN)/python benchmarks/char_speed.py --report build/lib/report.json

# FAULT BUILDS
# signoff's [[fault]] entries run these in a patched copy of the project and its build, whose stored runs serve
# every deck that the patch leaves as it was
fault-library: $(BIN)/idle-leakage-lib
	$(CHAR) --corners hvt:125:1.95 --out build/lib

fault-playback: $(BIN)/idle-leakage-lib
	$(CHAR) --corners hvt:125:1.95 --playback --out build/playback

fault-compare: $(BIN)/idle-leakage-lib
	$(BIN)/python -m pytest -q tests/test_compare.py -k leakiest_corner_of_the_ci_sample

fault-window: $(BIN)/idle-leakage-lib
	$(BIN)/python -m pytest -q tests/test_timing.py -k point_after_a_missed_window

clean:
	rm -rf build
