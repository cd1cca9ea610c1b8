SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
PYTHON ?= .venv/bin/python
KITS := sky130
LAYOUT_KITS := sky130
CONFIGS := $(foreach kit,$(KITS),signoff/comparator_$(kit).toml)
SAMPLES ?= 200
CORNER ?= tt
JOBS ?= 2
GRID := ss_cold,ss_hot,ss_cold_high_supply,ss_hot_high_supply,ff_cold_low_supply,ff_hot_low_supply,ff_cold,ff_hot,sf_cold_low_supply,sf_cold,sf_hot_low_supply,sf_hot,fs_cold_low_supply,fs_cold,fs_hot_low_supply,fs_hot
HOT := ss_hot,ss_hot_high_supply,ff_hot_low_supply,ff_hot,sf_hot_low_supply,sf_hot,fs_hot_low_supply,fs_hot
PASSIVES := ss_cold_fast_passives,ff_hot_slow_passives

.PHONY: setup netlist gds signoff test mc study crossings

setup: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

# netlist and gds use the existing .venv, so a fault's copy of the project can remake them.
netlist:
	$(PYTHON) -m rotrim.block.comparator sky130 sg13g2

gds:
	$(foreach kit,$(LAYOUT_KITS),$(PYTHON) -m rotrim.block.comparator_layout $(kit) &&) true

# signoff runs every configuration, then compares the figures of benches cal and cases, from the
# logs of the sign-off run, with their converged reference (doc/ci_time.rst, Accuracy of the
# benches).
signoff: setup gds
	mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff_$$(basename $$config .toml).txt || status=1; \
	done; \
	$(PYTHON) tests/accuracy.py tests/cases/comparator_reference.csv build/signoff/comparator_sky130/spec signoff/pending \
		| tee build/accuracy_sky130.txt || status=1; \
	exit $$status

test: setup
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

# The grid of the ranges' ends outside CI: benches cal and cases at every non-typical process
# corner, both supply and temperature ends and both ends of the common-mode range, bench hold at its 85 C
# half, bench reset over all of it, and bench cal with the passives against the transistors at
# the two extreme corners. A missed row ends signoff sim with status 1, so each run goes on to the
# next and make reports the status as ignored.
crossings: setup gds
	-signoff sim benches/comparator/crossings.toml cal --corner $(GRID) --at vcm=0.95,1.05 --samples 0 -j $(JOBS) --out build/crossings/cal
	-signoff sim benches/comparator/crossings.toml cases --corner $(GRID) --at vcm=0.95,1.05 --samples 0 -j $(JOBS) --out build/crossings/cases
	-signoff sim benches/comparator/crossings.toml hold --corner $(HOT) --at vcm=0.95,1.05 --samples 0 -j $(JOBS) --out build/crossings/hold
	-signoff sim benches/comparator/crossings.toml reset --corner $(GRID) --at vcm=0.95,1.05 --samples 0 -j $(JOBS) --out build/crossings/reset
	signoff sim benches/comparator/crossings.toml cal --corner $(PASSIVES) --at vcm=0.95,1.05 --samples 0 -j $(JOBS) --out build/crossings/passives

# Bench cal with mismatch at one corner: make mc CORNER=ss_cold SAMPLES=40
mc: setup gds
	$(foreach config,$(CONFIGS),signoff sim $(config) cal --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out build/mc/$(basename $(notdir $(config)))/$(CORNER) &&) true

# The switch study: channel leakage of the trim-node switches in hold at ff, 85 C and 1.62 V.
study:
	mkdir -p build/study
	printf '.lib %s ff\n.temp 85\n.param vdd=1.62\n' "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" > build/study/corner.spice
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > build/study/.spiceinit
	cd build/study && ngspice -b ../../benches/comparator/switches.sp | tee switches.txt | grep '_pa = '
