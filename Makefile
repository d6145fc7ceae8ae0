# Zarquad: tables, benches, tests and sign-off

PYTHON ?= python3
CONFIG ?= signoff/zarquad.toml
CORNER ?= tt
BENCH ?= chain
BLOCK_CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
STAMP := build/.python-packages

.PHONY: all setup chain bench nodeset tables blocks test clean

all: test

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# main job: the whole chain at one corner
chain: $(STAMP)
	signoff sim $(CONFIG) chain --corner $(CORNER)

bench: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

nodeset:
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

# the test command: unit tests, every sign-off configuration, then the open items
test: $(STAMP)
	$(PYTHON) -m pytest -q tests
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
