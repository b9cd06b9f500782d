# kurvefront: `make` runs every bench at the typical corner, `make test` is the CI job

JOBS ?= $(shell nproc)
BENCHES := ac noise dc tran swing loop reject startup recover pseudores bias step lowtone \
  satdet restore_step restore_powerup restore_powerup_slow restore_recover restore_cosim model \
  logic_tb logic_reset logic_flow

# A Debian system Python refuses pip, so the packages go into a virtual environment, and
# every python3 that make starts (signoff's benches included) is the environment's
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tools layout layout-plot test pytest signoff crossings mismatch recovery records datasheet clean

all: setup layout
	signoff sim signoff/kurvefront.toml $(BENCHES) --corner tt -j $(JOBS) --out build/signoff/typical
	@cat build/signoff/typical/spec/table.md

# SETUP
setup: tools build/setup.stamp

tools:
	@for tool in ngspice openvaf magic netgen iverilog vvp yosys openroad klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

build/setup.stamp: requirements.txt
	@mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

# LAYOUT
layout: setup
	$(PYTHON) layout/kf_core.py

layout-plot: layout
	$(PYTHON) layout/plot_layout.py

# TESTS
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# OUTSIDE CI
# Supply and passive crossings of the specification's ranges
CROSS_BENCHES := ac noise dc tran swing loop startup recover pseudores bias step lowtone \
  restore_step restore_powerup restore_powerup_slow restore_recover
CROSS_CORNERS := ss_cold_1v98,ff_hot_1v62,ff_hot_1v62_passive_high,ss_cold_1v98_passive_low

# Skew corners (sf and fs at both temperature ends) for the detector, the restore and the loops
SKEW_BENCHES := satdet restore_step restore_recover restore_powerup restore_powerup_slow loop swing dc
SKEW_CORNERS := sf_cold,fs_hot,fs_cold,sf_hot

# A missed row ends each run with an error; both runs still write their tables, then the target
# fails with that status
crossings: setup layout
	@status=0; \
	signoff sim crossings/kurvefront.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) -j $(JOBS) --out build/signoff/crossings || status=$$?; \
	signoff sim crossings/kurvefront.toml $(SKEW_BENCHES) --corner $(SKEW_CORNERS) -j $(JOBS) --out build/signoff/skew || status=$$?; \
	cat build/signoff/crossings/spec/table.md build/signoff/skew/spec/table.md || exit 1; \
	exit $$status

# 200 fixed-seed mismatch samples of the benches whose rows draw samples
MISMATCH_SAMPLES := 200

# signoff exits non-zero when a sample misses a row; the summary is still written, then
# the target fails with that status
mismatch: setup layout
	@status=0; \
	signoff sim signoff/kurvefront.toml reject --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/signoff/mismatch || status=$$?; \
	$(PYTHON) benches/mismatch.py build/signoff/mismatch/spec/reject --samples $(MISMATCH_SAMPLES) > build/signoff/mismatch/summary.md || exit 1; \
	cat build/signoff/mismatch/summary.md; \
	exit $$status

# Return of the summing nodes after a start at vdd, up to 1e5 s
recovery: setup layout
	signoff sim long/kurvefront.toml recover_long --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/signoff/recovery

# Long records on the Verilog-A model, fitted at each corner, and one beat against the transistors
RECORD_BENCHES := ecg subhertz offset_step ecg_short
CORNERS := tt,ss_cold,ff_hot

records: setup layout
	signoff sim long/kurvefront.toml $(RECORD_BENCHES) --corner $(CORNERS) -j $(JOBS) --out build/signoff/records

# Fresh runs for the datasheet's plots; each plot names the run that it comes from
datasheet: setup layout-plot records
	signoff sim signoff/kurvefront.toml ac noise model --corner $(CORNERS) -j $(JOBS) --out build/signoff/datasheet/corners
	signoff sim signoff/kurvefront.toml reject --corner tt -j $(JOBS) --out build/signoff/datasheet/reject
	$(PYTHON) doc/plots.py --corners build/signoff/datasheet/corners --reject build/signoff/datasheet/reject \
	  --records build/signoff/records --out doc

clean:
	rm -rf build
