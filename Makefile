# Oxflo views

CELLS  = oxf_inv_x1 oxf_buf_x2 oxf_tap oxf_dffr_x1 oxf_dffsr_x1
PYTHON ?= python3
MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF_CONFIG = signoff/oxflo.toml
NPROC := $(shell nproc 2>/dev/null || echo 1)

# Run nproc jobs unless -j is given. Sub-makes share this job server and never force -j,
# because a forced -j in a sub-make resets the server with a warning.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif

# Call sub-makes through SUBMAKE, not $(MAKE): a recipe line that names $(MAKE) runs under
# `make -n`, and check's lines would then run signoff.
SUBMAKE = $(MAKE) --no-print-directory

# What the generator reads besides a cell's own source: the package and the rule table.
OXFLO_PY    := $(shell find oxflo -name '*.py' 2>/dev/null)
RULES       := $(wildcard rules/*.toml)
VIEWS_TCL   := oxflo/magic/views.tcl

SCHEMATICS := $(CELLS:%=cells/%.spice)
MAGS       := $(CELLS:%=build/mag/%.mag)
GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)
EXT        := $(CELLS:%=build/ext/%.spice)
SITE_LEF   := build/lef/oxf_site.lef

.DEFAULT_GOAL := views
.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: views schematics mag gds lef ext site update-views lib update-lib lib-check characterisation test check clean reproducible report bench-route clock-wiring platform block block-hd block-report fit study

views: schematics mag gds lef ext site

schematics: $(SCHEMATICS)
mag: $(MAGS)
gds: $(GDS)
lef: $(LEF)
ext: $(EXT)
site: $(SITE_LEF)

# Schematic (committed): cells/<cell>.toml -> cells/<cell>.spice
cells/%.spice: cells/%.toml $(OXFLO_PY)
	$(PYTHON) -m oxflo.circuits $< -o $@

# Layout: placer and router from the schematic, at the committed placement where a cell has
# one (cells/<cell>.place.toml) -> build/mag/<cell>.mag
.SECONDEXPANSION:
build/mag/%.mag: cells/%.toml cells/%.spice $$(wildcard cells/$$*.place.toml) $(OXFLO_PY) $(RULES)
	@mkdir -p $(@D)
	$(PYTHON) -m oxflo.cli layout $< -o $@

# One Magic run per cell writes GDS, the LEF abstract and the C-only extraction.
build/gds/%.gds build/lef/%.lef build/ext/%.spice: build/mag/%.mag $(VIEWS_TCL)
	@mkdir -p build/gds build/lef build/ext build/log
	(cd build/mag && CELL=$* OUT=$(abspath build) $(MAGIC) $(abspath $(VIEWS_TCL)) \
	  < /dev/null > ../log/$*.magic.log 2>&1) \
	  || { tail -n 40 build/log/$*.magic.log; echo "magic failed on $*: build/log/$*.magic.log"; exit 1; }
	@for f in build/gds/$*.gds build/lef/$*.lef build/ext/$*.spice; do \
	  test -s $$f || { echo "magic wrote no $$f: build/log/$*.magic.log"; exit 1; }; done

$(VIEWS_TCL):
	@echo "$@ is missing: the Magic batch script that writes GDS, LEF and extraction"; exit 1

# Site LEF
$(SITE_LEF): $(OXFLO_PY)
	@mkdir -p $(@D)
	$(PYTHON) -m oxflo.cli site -o $@

# Committed LEF (lef/) from the built one; [[rebuilt]] holds the two equal.
update-views: $(LEF) $(SITE_LEF)
	cp $^ lef/

# Liberty of every cell at each corner, from the netlists of signoff extract, and the Verilog
# models whose specify blocks come from the tt Liberty.
LIB_CELLS     = $(CELLS)
TIMED_CELLS   = oxf_inv_x1 oxf_buf_x2 oxf_dffr_x1 oxf_dffsr_x1
CHECKED_CELLS = oxf_inv_x1 oxf_buf_x2
FLOP_CELLS    = oxf_dffr_x1 oxf_dffsr_x1
CORNERS       = tt_025C_1v80 ss_100C_1v60
LIBS          := $(CORNERS:%=build/lib/oxflo_%.lib)
TIMED_V       := $(TIMED_CELLS:%=build/verilog/%.v)
EXTRACTED     := $(LIB_CELLS:%=build/extracted/%.spice)

$(EXTRACTED) &: $(LIB_CELLS:%=build/gds/%.gds)
	signoff extract $(SIGNOFF_CONFIG) $(LIB_CELLS)

$(LIBS) &: $(EXTRACTED) $(LIB_CELLS:%=cells/%.toml) $(LIB_CELLS:%=lef/%.lef) $(OXFLO_PY) signoff/oxflo.limits.toml
	$(PYTHON) -m oxflo.charz $(LIB_CELLS) $(CORNERS:%=--corner %) --out build/lib \
	  --work build/charz --workers $(NPROC)

build/verilog/%.v: verilog/%.v build/lib/oxflo_tt_025C_1v80.lib $(OXFLO_PY)
	$(PYTHON) -m oxflo.charz.verilog build/lib/oxflo_tt_025C_1v80.lib $* --out build/verilog

lib: $(LIBS) $(TIMED_V)

# What signoff does not simulate exactly, against second computations: leakage, one arc's
# internal energy, input capacitance and max_capacitance of the inverter and buffer at each
# corner; the flip-flops' clk-to-Q and setup against the budget benches and CLK's charge
# against its admittance at tt; their RESET_B and SET_B to Q tables against both CLK phases
# and the set-ups of their probes against the same held twice as long, at each corner; and
# oxf_dffsr_x1's setup and recovery against the settled bench at ss. The four parts run side by
# side, each writing its own report.
LIB_CHECKS = lib-check-cells lib-check-budget lib-check-corners lib-check-settled
CHECKS     = $(PYTHON) -m oxflo.charz.checks --lib build/lib --work build/charz-checks \
             --workers $(NPROC)
.PHONY: $(LIB_CHECKS)

lib-check: $(LIB_CHECKS)

lib-check-cells: $(LIBS)
	$(CHECKS) $(CHECKED_CELLS) $(CORNERS:%=--corner %) --report build/charz-checks/report.txt

lib-check-budget: $(LIBS)
	$(CHECKS) $(FLOP_CELLS) --corner tt_025C_1v80 --report build/charz-checks/flops.txt

lib-check-corners: $(LIBS)
	$(CHECKS) $(FLOP_CELLS) $(CORNERS:%=--corner %) --check phases --check settling \
	  --report build/charz-checks/flop-corners.txt

lib-check-settled: $(LIBS)
	$(CHECKS) oxf_dffsr_x1 --corner ss_100C_1v60 --check settled \
	  --report build/charz-checks/settled.txt

# Our cells beside the kit's inv_1, buf_2, dfrtp_1 and dfbbp_1 at one slew and load (committed)
characterisation: lib
	signoff extract $(SIGNOFF_CONFIG) sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2 \
	  sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfbbp_1
	$(PYTHON) -m oxflo.charz.compare --lib build/lib --work build/charz-kit --out docs/characterisation.md

# Committed Liberty (lib/) and timed Verilog models from the built ones; [[rebuilt]] holds them equal.
update-lib: lib
	cp $(LIBS) lib/
	cp $(TIMED_V) verilog/

# ORFS platform of the library: sky130hs's technology LEF, tracks and power grid with the
# committed LEF and tt Liberty and the built GDS
PLATFORM_OUT = build/platform/oxflo
PLATFORM_SRC = platform/config.mk platform/tapcell.tcl

$(PLATFORM_OUT)/config.mk: $(PLATFORM_SRC) $(CELLS:%=lef/%.lef) lef/oxf_site.lef \
                           lib/oxflo_tt_025C_1v80.lib $(GDS) $(OXFLO_PY)
	$(PYTHON) -m oxflo.block.platform --out $(PLATFORM_OUT) --config platform/config.mk \
	  --site lef/oxf_site.lef --lef $(CELLS:%=lef/%.lef) --lib lib/oxflo_tt_025C_1v80.lib \
	  --gds $(GDS)

platform: $(PLATFORM_OUT)/config.mk

# Workload block: the generated netlist through ORFS from floorplan to the final GDS, on the
# library's platform (block) or in sky130_fd_sc_hd cells on the stock sky130hd (block-hd)
# BLOCK_NAME is the name that BLOCK_PARAMS gives the block.
BLOCK_PARAMS = blocks/workload.toml
BLOCK_NAME   = oxflo_workload
BLOCK_DIR    = build/block
BLOCK_HD_DIR = build/block-hd
BLOCK_FINAL  = $(BLOCK_DIR)/results/oxflo/$(BLOCK_NAME)/base/6_final.odb
BLOCK_HD_FINAL = $(BLOCK_HD_DIR)/results/sky130hd/$(BLOCK_NAME)/base/6_final.odb
BLOCK_SETTINGS = blocks/design.mk blocks/keep.tcl

# ORFS in DIR with CONFIG; its logs go to DIR/flow.log. ORFS's Makefile runs its steps one at a
# time and fails under a parallel job server, so it gets none; NUM_CORES sets its threads.
define ORFS
	rm -rf $(1)/results $(1)/logs $(1)/reports $(1)/objects
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath $(2)) WORK_HOME=$(abspath $(1)) \
	  BLOCK_NAME=$(BLOCK_NAME) BLOCK_DIR=$(abspath $(1)) BLOCK_SOURCES=$(abspath blocks) \
	  BLOCK_PLATFORM=$(abspath $(PLATFORM_OUT)) NUM_CORES=$(NPROC) > $(1)/flow.log 2>&1 \
	  || { tail -n 30 $(1)/flow.log; echo "ORFS failed: $(1)/flow.log"; exit 1; }
endef

$(BLOCK_DIR)/$(BLOCK_NAME).v $(BLOCK_DIR)/$(BLOCK_NAME).sdc &: $(BLOCK_PARAMS) $(SIGNOFF_CONFIG) \
                                                           $(CELLS:%=cells/%.toml) $(OXFLO_PY)
	$(PYTHON) -m oxflo.cli block $(BLOCK_PARAMS) --config $(SIGNOFF_CONFIG) \
	  --verilog $(BLOCK_DIR)/$(BLOCK_NAME).v --sdc $(BLOCK_DIR)/$(BLOCK_NAME).sdc

$(BLOCK_HD_DIR)/$(BLOCK_NAME).v $(BLOCK_HD_DIR)/$(BLOCK_NAME).sdc &: $(BLOCK_PARAMS) $(OXFLO_PY)
	$(PYTHON) -m oxflo.cli block $(BLOCK_PARAMS) --hd \
	  --verilog $(BLOCK_HD_DIR)/$(BLOCK_NAME).v --sdc $(BLOCK_HD_DIR)/$(BLOCK_NAME).sdc

$(BLOCK_FINAL): $(BLOCK_DIR)/$(BLOCK_NAME).v $(PLATFORM_OUT)/config.mk blocks/config.mk $(BLOCK_SETTINGS)
	$(call ORFS,$(BLOCK_DIR),blocks/config.mk)

$(BLOCK_HD_FINAL): $(BLOCK_HD_DIR)/$(BLOCK_NAME).v blocks/config-hd.mk $(BLOCK_SETTINGS)
	$(call ORFS,$(BLOCK_HD_DIR),blocks/config-hd.mk)

# Every netlist instance must reach the routed block as its own cell; the flow may add only
# taps, fill and clock-tree or hold buffers.
block: $(BLOCK_FINAL)
	$(PYTHON) -m oxflo.block.routed counts $(BLOCK_DIR)/$(BLOCK_NAME).v $(BLOCK_FINAL:.odb=.def) \
	  --added oxf_tap oxf_buf_x2

block-hd: $(BLOCK_HD_FINAL)

# The block's summary beside the hd block's, and the pin access of every instance (committed)
block-report: $(BLOCK_FINAL) $(BLOCK_HD_FINAL)
	$(PYTHON) -m oxflo.block.routed report --params $(BLOCK_PARAMS) --block $(BLOCK_DIR) \
	  --hd $(BLOCK_HD_DIR) --name $(BLOCK_NAME) --added oxf_tap oxf_buf_x2 \
	  --lef $(PLATFORM_OUT)/lef/oxflo.tlef $(PLATFORM_OUT)/lef/oxflo_merged.lef --out docs/block.md

# Seed model (committed reports and seeds): eq. (4.2) fitted to the kit's devices at tt and ss,
# the flip-flops' seed widths from the ss fits, and the stacking and P/N ratio study. Both name
# the commit they run at, so the tree must be clean.
fit:
	$(PYTHON) -m oxflo.cli fit --work build/fit --workers $(NPROC) --seeds cells \
	  --liberty lib/oxflo_ss_100C_1v60.lib --out docs/studies/seed_model.md \
	  --plot docs/studies/seed_model.png

study:
	$(PYTHON) -m oxflo.cli study --work build/study --workers $(NPROC) \
	  --out docs/studies/stacks.md --plot docs/studies/stacks.png

test:
	$(PYTHON) -m pytest -q

# Each step runs even when one before it failed; check fails when any step fails.
# The date +%s lines give each step's time for the CI budget.
STEP = s=$$(date +%s); echo "check: $(1) start $$s"; $(2); r=$$?; \
       e=$$(date +%s); echo "check: $(1) end $$e, $$((e - s)) s, exit $$r"; [ $$r -eq 0 ] || rc=1

check:
	@rc=0; t0=$$(date +%s); \
	$(call STEP,test,$(SUBMAKE) test); \
	$(call STEP,views,$(SUBMAKE) -k views); \
	$(call STEP,reproducible,$(SUBMAKE) reproducible); \
	$(call STEP,lib,$(SUBMAKE) lib); \
	$(call STEP,lib-check,$(SUBMAKE) lib-check); \
	$(call STEP,block,$(SUBMAKE) block); \
	$(call STEP,signoff,signoff run $(SIGNOFF_CONFIG)); \
	echo "== tests/misses.txt"; cat tests/misses.txt; \
	t1=$$(date +%s); echo "check: total $$((t1 - t0)) s, exit $$rc"; exit $$rc

# `make` twice in a row gives byte-equal .mag, LEF and schematics: the committed schematics
# equal what the generator writes now, and a second build of the layouts equals the first.
REPRO = build/repro
reproducible: views
	@rm -rf $(REPRO) && mkdir -p $(REPRO)/first
	@for c in $(CELLS); do \
	  $(PYTHON) -m oxflo.circuits cells/$$c.toml -o $(REPRO)/$$c.spice || exit 1; \
	  cmp cells/$$c.spice $(REPRO)/$$c.spice || { echo "cells/$$c.spice differs from its generator's output"; exit 1; }; \
	done
	@cp $(MAGS) $(LEF) $(SITE_LEF) $(REPRO)/first/
	@rm -rf build/mag build/lef build/gds build/ext
	@$(SUBMAKE) mag lef site > $(REPRO)/second.log 2>&1 || { cat $(REPRO)/second.log; exit 1; }
	@for f in $(MAGS) $(LEF) $(SITE_LEF); do \
	  cmp $(REPRO)/first/$$(basename $$f) $$f || { echo "$$f differs between two builds"; exit 1; }; \
	done; echo "reproducible: schematics, .mag and LEF byte-equal over two builds"

# The flip-flop layout cases of the tests; a case that fails still writes its report.
CASE_DIR     = tests/cases/circuits
LAYOUT_CASES = ff_dffr ff_dffsr
CASE_REPORTS := $(LAYOUT_CASES:%=build/cases/place/%.txt)

build/cases/place/%.txt: $(CASE_DIR)/%.toml $(OXFLO_PY) $(RULES)
	@mkdir -p $(@D)
	-$(PYTHON) -m oxflo.cli layout $< -o build/cases/mag/$*.mag --report $@

# The width climb of each flip-flop cell and case from the placer's width, one worker an order,
# and whether it ends at the committed placement.
CLIMB_CELLS   = oxf_dffr_x1 oxf_dffsr_x1
CLIMB_REPORTS := $(CLIMB_CELLS:%=build/climb/%.txt) $(LAYOUT_CASES:%=build/cases/climb/%.txt)

build/climb/%.txt: cells/%.toml $$(wildcard cells/$$*.place.toml) $(OXFLO_PY) $(RULES)
	@mkdir -p $(@D)
	-$(PYTHON) -m oxflo.cli climb $< --workers 3 --report $@

build/cases/climb/%.txt: $(CASE_DIR)/%.toml $$(wildcard $(CASE_DIR)/$$*.place.toml) $(OXFLO_PY) $(RULES)
	@mkdir -p $(@D)
	-$(PYTHON) -m oxflo.cli climb $< --workers 3 --report $@

# The placer and router report (committed): statuses and deterministic work of every solve,
# and the pin access of each cell's LEF.
report: $(MAGS) $(LEF) $(CASE_REPORTS) $(CLIMB_REPORTS)
	$(PYTHON) -m oxflo.cli report $(CELLS:%=build/place/%.txt) $(CASE_REPORTS) $(CLIMB_REPORTS) $(LEF) -o docs/layout.md

# Search and acceptance of each flip-flop case at its committed placement, on one core.
bench-route:
	taskset -c 0 $(PYTHON) benches/bench_route.py

# CLK wiring capacitance of the flip-flops beside the kit's (committed), from fresh extractions
clock-wiring: build/gds/oxf_dffr_x1.gds build/gds/oxf_dffsr_x1.gds
	signoff extract $(SIGNOFF_CONFIG) oxf_dffr_x1 oxf_dffsr_x1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfbbp_1
	$(PYTHON) -m oxflo.cli wirecap --net CLK --report docs/clock-wiring.md --runs build/wirecap \
	  oxf_dffr_x1=build/extracted/oxf_dffr_x1.spice \
	  sky130_fd_sc_hd__dfrtp_1=build/extracted/sky130_fd_sc_hd__dfrtp_1.spice \
	  oxf_dffsr_x1=build/extracted/oxf_dffsr_x1.spice \
	  sky130_fd_sc_hd__dfbbp_1=build/extracted/sky130_fd_sc_hd__dfbbp_1.spice

clean:
	rm -rf build
