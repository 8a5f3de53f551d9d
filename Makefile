PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := check sp_full sp_low sp_tx noise settle_pd settle_trx p1db mirror
CORES ?= $(shell nproc)

KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all table plots test check gds extract crossings

all: table

# TYPICAL-CORNER RESULTS
table: extract
	signoff sim signoff/hiltor.toml $(BENCHES) --corner tt --samples 0 -j $(CORES) --out build/results_tt
	cat build/results_tt/spec/table.md

# Drawn core and its leaves, one GDS a cell
gds:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/core.py -rd out=build/gds

# Own extraction of the core: Magic's wiring capacitance on the schematic's devices
extract: gds
	signoff extract signoff/core.toml hiltor_core
	$(PYTHON) -m hiltor.extraction cells/hiltor_core.spice build/extracted/hiltor_core.spice build/own/hiltor_core.spice

# Each block's shortest bench at the crossing corners, outside CI; results go to doc/notes.rst
CROSSINGS := fast_hot_low slow_cold_high slow_hbt_low_passives fast_hbt_high_passives
crossings: extract
	@for corner in $(CROSSINGS); do \
	  signoff sim crossings/leaves.toml blk_switch blk_driver blk_stage1 blk_stage2 blk_bias --corner $$corner --samples 0 -j $(CORES) --out build/crossings/leaves_$$corner; \
	  signoff sim crossings/core.toml blk_core --corner $$corner --samples 0 --out build/crossings/core_$$corner; \
	done

# Datasheet plots in doc/, drawn from the run that table leaves, and the drawn core
plots:
	$(PYTHON) -m hiltor.plots --run build/results_tt/spec --out doc
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot.py -rd gds=build/gds/hiltor_core.gds -rd png=doc/core_layout.png

test:
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS or SIGNOFF OPEN may close a configuration's run.
check: test extract
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(CORES) > build/$$name.signoff.log 2>&1; \
	  status=$$?; \
	  cat build/$$name.signoff.log; \
	  last=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || exit 1 ;; \
	    *) echo "$$config ended: $$last (exit $$status)"; exit 1 ;; \
	  esac; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending
