# Zarquad: tables, benches, tests and sign-off

# Python packages live in a virtual environment under build/, first on PATH, so the benches'
# post scripts and commands that signoff starts as python3 find them too.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python
CONFIG ?= signoff/zarquad.toml
CORNER ?= tt
BENCH ?= chain
BLOCK_CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
STAMP := build/.python-packages
comma := ,

CROSSINGS := ss_hot_low ff_hot_low ff_cold_high passives_wcs passives_bcs
JOBS ?= 6
SIM_FLAGS ?=
DATASHEET := build/datasheet

.PHONY: all setup chain bench nodeset tables blocks crossings mismatch trim-step trim-compare rc-check layout trimreg datasheet test clean

all: test

$(STAMP): requirements.txt
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(STAMP)

# main job: the whole chain at one corner
chain: $(STAMP) layout
	signoff sim $(CONFIG) chain --corner $(CORNER)

bench: $(STAMP) layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

nodeset: $(STAMP)
	$(PYTHON) benches/make_nodeset.py

tables: $(STAMP)
	mkdir -p build/tables
	cp $(SPICEINIT) build/tables/.spiceinit
	echo "set num_threads=1" >> build/tables/.spiceinit
	cd build/tables && PDK=ihp-sg13g2 ngspice -b ../../tables/npn_ft.sp > npn_ft.log 2>&1
	cd build/tables && PDK=ihp-sg13g2 ngspice -b ../../tables/mos_gmid.sp > mos_gmid.log 2>&1
	$(PYTHON) tables/format.py build/tables > doc/tables.md

blocks:
	mkdir -p build/blocks
	sed 's|@ROOT@|$(CURDIR)|' benches/blocks/spiceinit > build/blocks/.spiceinit
	set -e; for deck in $(BLOCK_BENCHES); do \
	  name=$$(basename $$deck .sp); \
	  sed 's|benches/blocks/tt.inc|benches/blocks/$(BLOCK_CORNER).inc|' $$deck > build/blocks/$$name.$(BLOCK_CORNER).sp; \
	  (cd build/blocks && PDK=ihp-sg13g2 ngspice -b $$name.$(BLOCK_CORNER).sp > $$name.$(BLOCK_CORNER).log 2>&1); \
	  grep -E '^[a-z_0-9]+ = ' build/blocks/$$name.$(BLOCK_CORNER).log | sed "s/^/$$name $(BLOCK_CORNER): /"; \
	done

# crossings of the supply, temperature and process ranges, outside CI
crossings: $(STAMP) layout
	set -e; for corner in $(CROSSINGS); do $(MAKE) --no-print-directory blocks BLOCK_CORNER=$$corner; done
	signoff sim benches/crossings.toml chain trim stability --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) \
	  --samples 0 -j $(JOBS) $(SIM_FLAGS) --out build/crossings

# imbalance before trim over 30 mismatch samples at tt and ss_cold, outside CI
mismatch: $(STAMP) layout
	signoff sim benches/mismatch.toml chain --corner tt --samples 30 -j $(JOBS) $(SIM_FLAGS) --out build/mismatch/tt
	signoff sim benches/mismatch.toml chain --corner ss_cold --samples 30 -j $(JOBS) $(SIM_FLAGS) \
	  --out build/mismatch/ss_cold

# PTRIM stepped with the LO running, at every corner, outside CI
trim-step: $(STAMP) layout
	signoff sim benches/trim_step.toml trim_step --corner tt,ss_cold,ff_hot -j $(JOBS) $(SIM_FLAGS) \
	  --out build/trim_step

# model search against transistors around its choice, two mismatch parts at tt, outside CI
trim-compare: $(STAMP) layout
	signoff sim benches/trim_compare.toml trim_compare --corner tt --samples 2 -j 1 $(SIM_FLAGS) \
	  --out build/trim_compare

# LO core extracted with resistance against capacitance only, tt and ss_cold, outside CI
RC_CHECK := build/run_rc
rc-check: $(STAMP) layout
	mkdir -p $(RC_CHECK)
	start=$$(date +%s); \
	signoff sim benches/rc_check.toml rc_check --corner tt,ss_cold -j 2 --out $(RC_CHECK)/rc && \
	signoff sim benches/rc_check.toml rc_check -D parasitics=c --corner tt,ss_cold -j 2 --out $(RC_CHECK)/c && \
	echo "rc-check: both extractions in $$(( $$(date +%s) - start )) s"
	$(PYTHON) benches/rc_table.py $(RC_CHECK)

# drawn LO core: GDS under build/layout and its picture in doc
layout: $(STAMP)
	$(PYTHON) layout/zq_lo_core.py

# trim register: its Icarus benches, then the stock OpenROAD flow run with its timing (two cores);
# flow outputs under build/signoff/zarquad.sim.trimreg_flow
trimreg:
	signoff sim $(CONFIG) trimreg
	signoff sim $(CONFIG) trimreg_flow

# named runs behind the datasheet plots, then the plots
# A run that misses a row still gives its figures, so signoff's exit code is kept in wall_times and
# the plot script refuses a run whose figures are missing.
define datasheet_run
	start=$$(date +%s); status=0; \
	$(2) > $(DATASHEET)/$(1).log 2>&1 || status=$$?; \
	cat $(DATASHEET)/$(1).log; \
	echo "$(1) $$(( $$(date +%s) - start )) $$status" >> $(DATASHEET)/wall_times
endef

datasheet: $(STAMP) layout
	mkdir -p $(DATASHEET)
	git describe --always --dirty --abbrev=7 > $(DATASHEET)/commit
	rm -f $(DATASHEET)/wall_times
	$(call datasheet_run,chain,signoff sim $(CONFIG) chain --corner tt --at temp=-40$(comma)27$(comma)85 \
	  --at vdd=3.0$(comma)3.6 --samples 0 -j 2 --out $(DATASHEET)/chain)
	$(call datasheet_run,p1db,signoff sim $(CONFIG) p1db --corner tt --samples 0 -j 1 --out $(DATASHEET)/p1db)
	$(call datasheet_run,trim,ZARQUAD_SIMULATORS=2 signoff sim $(CONFIG) trim --corner tt --samples 0 -j 1 \
	  --out $(DATASHEET)/trim)
	$(PYTHON) doc/plots.py $(DATASHEET)

# the test command: unit tests, every sign-off configuration, then the open items
test: $(STAMP) layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s"; \
	  $(PYTHON) benches/wall_times.py $$(basename $$config .toml) || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
