.SECONDEXPANSION:
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/sonchaos.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_RUN := build/signoff/sonchaos.sim.macro/spec/macro/tt
DRAWN := sonchaos_mvib sonchaos_chaos
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

APT_INSTALL := DEBIAN_FRONTEND=noninteractive apt-get install -y -qq

.PHONY: all logic layout model layout-png datasheet-png test test-tcl signoff pending sim crossings chaos-band growth-sweep trim tools plot-tools clean

all: logic layout

# packages from debian; yosys, ngspice, magic, klayout, openroad with its flow scripts, signoff and the kit come with the machine image
tools:
	@command -v tclsh >/dev/null || { apt-get update -qq && $(APT_INSTALL) tcl; }
	@for tool in yosys ngspice magic klayout openroad verilator iverilog signoff; do \
		command -v $$tool >/dev/null || { echo "make: $$tool is not installed; it comes with the machine image" >&2; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/sky130A || { echo "make: no sky130A under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

plot-tools: tools
	@command -v gnuplot >/dev/null || { apt-get update -qq && $(APT_INSTALL) gnuplot-nox; }

logic: build/logic/sonchaos_logic.spice

build/logic/sonchaos_logic.v: rtl/sonchaos_logic.sv scripts/synth_logic.tcl | tools
	mkdir -p build/logic
	SYNTH_RTL=$< SYNTH_LIBERTY=$(LIBERTY) SYNTH_OUT=$@ TMPDIR=/tmp \
		yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl

build/logic/sonchaos_logic.spice: build/logic/sonchaos_logic.v tcl/vlog2spice.tcl
	tclsh tcl/vlog2spice.tcl $< $(KIT_CELLS) $@

# real-number model; no -march=native, which gcc 12 miscompiles on some hosts
model: build/model/sonchaos_model

build/model/sonchaos_model: model/sonchaos_model.sv
	mkdir -p build/model
	verilator --binary -O3 -CFLAGS -O2 --top-module sonchaos_model --Mdir build/model/obj -o sonchaos_model $< > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/sonchaos_model $@

layout: $(foreach block,$(DRAWN),build/layout/$(block)/$(block).gds)

build/layout/sonchaos_mvib/sonchaos_mvib.gds: layout/draw.tcl spice/sonchaos_mvib.spice | tools
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	LAYOUT_BLOCK=sonchaos_mvib LAYOUT_NETLIST=spice/sonchaos_mvib.spice LAYOUT_OUT=$(dir $@) \
		$(MAGIC) layout/draw.tcl > $(dir $@)draw.log 2>&1 || { tail -20 $(dir $@)draw.log; exit 1; }
	grep "^draw: " $(dir $@)draw.log
	test -f $@

# the chaos oscillator has a floorplan of its own
build/layout/sonchaos_chaos/sonchaos_chaos.gds: layout/chaos.tcl | tools
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	LAYOUT_OUT=$(dir $@) $(MAGIC) layout/chaos.tcl > $(dir $@)chaos.log 2>&1 || { grep "^chaos: " $(dir $@)chaos.log; tail -5 $(dir $@)chaos.log; exit 1; }
	grep "^chaos: " $(dir $@)chaos.log
	test -f $@

# doc/layout_chaos.png and doc/layout_mvib.png
layout-png: layout
	for block in $(DRAWN); do \
		klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$block/$$block.gds -rd png=doc/layout_$${block#sonchaos_}.png || exit 1; \
	done

# doc/datasheet_*.png from the last whole run, with the crossings when they were run
datasheet-png: plot-tools
	tclsh scripts/datasheet_plots.tcl build/signoff/sonchaos doc $(wildcard build/signoff/sonchaos_crossings)

test-tcl: tools
	tclsh tests/all.tcl

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every configuration at once; each prints when it ends
# the main one takes more jobs than cores, so that the whole macro at tt, its longest run and
# 33rd in its order, starts at once (its bench raises its priority); time-outs allow for the sharing
MAIN_CORES := 36
SIDE_CORES := 3

signoff: logic layout model
	@mkdir -p build/verdicts
	@pids=; for config in $(CONFIGS); do \
		cores=$(SIDE_CORES); [ $$config = $(CONFIG) ] && cores=$(MAIN_CORES); \
		echo "signoff run -j $$cores $$config"; \
		( signoff run -j $$cores $$config > build/verdicts/$$(basename $$config .toml).txt 2>&1; \
		  status=$$?; cat build/verdicts/$$(basename $$config .toml).txt; exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

test: logic layout model pending signoff test-tcl

sim: logic layout plot-tools
	mkdir -p build/sim
	signoff sim $(CONFIG) macro --corner tt > build/sim/macro_tt.txt || { cat build/sim/macro_tt.txt; exit 1; }
	cat build/sim/macro_tt.txt
	tclsh scripts/plot_macro.tcl $(MACRO_RUN) build/sim/macro_tt.txt doc/macro_tt.png

# the whole crossing grid; its configuration lives in build/ so that the signoff target never runs it,
# and the table is written whatever the verdict
GRID := build/crossings/sonchaos_grid.toml
GRID_RUN := build/signoff/sonchaos_grid
GRID_CORES ?= $(shell nproc)

crossings: logic layout
	tclsh scripts/crossings_grid.tcl $(GRID)
	commit=$$(git rev-parse --short HEAD) || exit 1; \
	git diff --quiet HEAD -- . ':(exclude)doc/crossings.md' || commit="$$commit with local changes"; \
	signoff run -j $(GRID_CORES) --out $(GRID_RUN) $(GRID); status=$$?; \
	tclsh scripts/crossings_table.tcl $(GRID_RUN) $(GRID) "$$commit" doc/crossings.md || exit 1; \
	exit $$status

# schematic band by default; e.g. make chaos-band BAND_ARGS="drawn --corners tt --factors 0.85,1.15 --jobs 2"
chaos-band: logic layout
	tclsh scripts/chaos_band.tcl $(BAND_ARGS)

# doc/growth-sweep.md; points as UNIT:DEPTH, e.g. make growth-sweep SWEEP_POINTS="0.7:1.25" SWEEP_CORNERS=tt SWEEP_JOBS=2
growth-sweep: logic layout
	tclsh scripts/growth_sweep.tcl $(if $(SWEEP_CORNERS),--corners $(SWEEP_CORNERS)) $(SWEEP_POINTS)

# doc/trim_table.md
trim: logic layout model
	tclsh scripts/trim_table.tcl

clean:
	rm -rf build
