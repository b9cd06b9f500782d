# kurvefront: `make` runs every bench at the typical corner, `make test` is the CI job

PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCHES := ac noise dc tran swing loop reject startup recover pseudores
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tools test pytest signoff crossings clean

all: setup
	signoff sim signoff/kurvefront.toml $(BENCHES) --corner tt -j $(JOBS) --out build/signoff/typical
	@cat build/signoff/typical/spec/table.md

# SETUP
setup: tools build/setup.stamp

tools:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

# TESTS
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# CROSSINGS
# Outside CI: the corners' process and temperature with the other end of the supply range
CROSS_BENCHES := ac noise dc tran swing loop startup recover

crossings: setup
	signoff sim signoff/kurvefront.toml $(CROSS_BENCHES) --corner ss_cold --at vdd=1.98 -j $(JOBS) --out build/signoff/cross_ss_cold_1v98
	signoff sim signoff/kurvefront.toml $(CROSS_BENCHES) --corner ff_hot --at vdd=1.62 -j $(JOBS) --out build/signoff/cross_ff_hot_1v62

clean:
	rm -rf build
