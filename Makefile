PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := check sp_full sp_low sp_tx noise settle_pd settle_trx p1db mirror
CORES ?= $(shell nproc)

KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all table plots test check gds extract crossings
.PHONY: touchstone txpower supply datasheet-plots source_match

all: table

# TYPICAL-CORNER RESULTS
table: extract
	signoff sim signoff/hiltor.toml $(BENCHES) --corner tt --samples 0 -j $(CORES) --out build/results_tt
	cat build/results_tt/spec/table.md

# Drawn core and its leaves, one GDS a cell
gds:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/core.py -rd out=build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/trace.py -rd gds=build/gds/hiltor_core.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/fill.py -rd core=build/gds/hiltor_core.gds -rd out=build/gds/hiltor_core_filled.gds

# FILL CAPACITANCE
# Outside CI. Magic extracts the filled wrapper once with its metal tiles as nets, and the
# capacitance that the fill adds to each RF pin goes to layout/fill_capacitance.txt, from which
# make gds writes a shunt capacitor into cells/straps.spice for each pin that gains over 2 fF.
.PHONY: fill-capacitance
fill-capacitance: gds
	signoff extract signoff/core.toml hiltor_core
	mkdir -p build/fill
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/fill.py -rd tiles=build/gds/hiltor_core_filled.gds -rd out=build/fill/hiltor_core_filled.gds
	sed -e 's|build/gds/{cell}.gds|build/fill/{cell}.gds|' -e '/^\[\[bench\]\]/,$$d' signoff/fill.toml > build/fill/fill.toml
	signoff extract build/fill/fill.toml hiltor_core_filled
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/fill.py -rd bare=build/extracted/hiltor_core.spice \
	  -rd filled=build/extracted/hiltor_core_filled.spice -rd out=layout/fill_capacitance.txt
	$(MAKE) gds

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

# Path model sweeps, outside CI; each leaves summary.md under build/model/
MODEL_CORNERS := tt slow_hot slow_cold fast_cold
MODEL_TEMPS := -40,-15,10,27,55,85
.PHONY: compression temperature

compression:
	MODEL_COMPRESSION=full,low signoff sim signoff/hiltor.toml model --corner tt --samples 0 --out build/model/compression/run
	$(PYTHON) -m hiltor.model_bench compression build/model/compression

# The sweep leaves the stage transient out, so each point is the block decks and the whole path.
temperature:
	@for corner in $(MODEL_CORNERS); do \
	  MODEL_COMPRESSION= signoff sim signoff/hiltor.toml model --corner $$corner --samples 0 --at temp=$(MODEL_TEMPS) -j 2 --out build/model/temperature/$$corner || exit 1; \
	done
	$(PYTHON) -m hiltor.model_bench temperature build/model/temperature

# Picture of the drawn core
plots:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot.py -rd gds=build/gds/hiltor_core.gds -rd png=doc/core_layout.png

# Touchstone files of the extracted core, one a corner and state, in build/touchstone/
CORNERS := tt slow_hot slow_cold fast_cold
touchstone:
	@for corner in $(CORNERS); do \
	  signoff sim signoff/hiltor.toml sp_full sp_low sp_tx --corner $$corner --samples 0 --out build/touchstone/runs/$$corner || exit 1; \
	done
	$(PYTHON) -m hiltor.touchstone --runs build/touchstone/runs --out build/touchstone

# TRANSMIT POWER AND SUPPLY CURRENT
# Outside CI and signoff/hiltor.toml. Each run takes the deck that signoff assembles for sp_tx at
# the same corner (corner header, flat extracted core, top level) and puts the bench in place of
# sp_tx's own lines, in a folder laid out like signoff's (spec/BENCH/CORNER).
TXPOWER_CORNERS ?= tt fast_cold
OWN_INPUTS := build/own/hiltor_core.spice cells/hiltor_fe.spice benches/harness.inc hiltor/post.py
KIT_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

own_base = $(firstword $(subst /spec/, ,$(1)))/base/$(2)

define own_run
	rm -rf $(3) $(call own_base,$(3),$(2)) && mkdir -p $(3)
	signoff sim signoff/hiltor.toml sp_tx --corner $(2) --samples 0 --out $(call own_base,$(3),$(2)) > $(3)/base.log
	sed -n '1,/^\.ends hiltor_fe/p' $(call own_base,$(3),$(2))/spec/sp_tx/$(2)/run.sp > $(3)/run.sp
	sed -e '1,/^\.include \.\.\/cells\/hiltor_fe\.spice/d' -e '/^\.include harness\.inc/r benches/harness.inc' -e '/^\.include harness\.inc/d' benches/$(1).sp >> $(3)/run.sp
	cp $(call own_base,$(3),$(2))/spec/sp_tx/$(2)/cells.spice $(3)/
	{ cat $(KIT_SPICEINIT); echo 'set num_threads=1'; } > $(3)/.spiceinit
	cd $(3) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	$(PYTHON) -m hiltor.post $(1) $(3) > $(3)/post.tmp && mv $(3)/post.tmp $(3)/post.log && cat $(3)/post.log
endef

txpower: $(foreach corner,$(TXPOWER_CORNERS),build/txpower/spec/tx_power/$(corner)/post.log)

supply: $(foreach corner,$(CORNERS),build/supply/spec/supply/$(corner)/post.log)

build/txpower/spec/tx_power/%/post.log: benches/tx_power.sp $(OWN_INPUTS)
	$(call own_run,tx_power,$*,$(@D))

build/supply/spec/supply/%/post.log: benches/supply.sp $(OWN_INPUTS)
	$(call own_run,supply,$*,$(@D))

# Stage-one source circles at tt, from the extracted core
source_match: extract
	signoff sim signoff/hiltor.toml noise --corner tt --samples 0 --out build/source_match_tt
	$(PYTHON) -m hiltor.source_match --run build/source_match_tt/spec/noise/tt --out doc/source_match_tt.png

# Datasheet curves in doc/ds_*.png, from every signoff and own run folder under build/ and the
# path model's sweeps in build/model/ (make compression temperature first)
datasheet-plots:
	$(PYTHON) -m hiltor.datasheet_plots --runs build --out doc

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
