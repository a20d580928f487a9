PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/sonchaos.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_RUN := build/signoff/sonchaos.sim.macro/spec/macro/tt

.PHONY: all logic test test-tcl signoff pending sim chaos-band clean

all: logic

logic: build/logic/sonchaos_logic.spice

build/logic/sonchaos_logic.v: rtl/sonchaos_logic.sv scripts/synth_logic.tcl
	mkdir -p build/logic
	SYNTH_RTL=$< SYNTH_LIBERTY=$(LIBERTY) SYNTH_OUT=$@ TMPDIR=/tmp \
		yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl

build/logic/sonchaos_logic.spice: build/logic/sonchaos_logic.v tcl/vlog2spice.tcl
	tclsh tcl/vlog2spice.tcl $< $(KIT_CELLS) $@

test-tcl:
	tclsh tests/all.tcl

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: logic
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: logic pending signoff test-tcl

sim: logic
	mkdir -p build/sim
	signoff sim $(CONFIG) macro --corner tt > build/sim/macro_tt.txt || { cat build/sim/macro_tt.txt; exit 1; }
	cat build/sim/macro_tt.txt
	tclsh scripts/plot_macro.tcl $(MACRO_RUN) build/sim/macro_tt.txt doc/macro_tt.png

chaos-band:
	tclsh scripts/chaos_band.tcl

clean:
	rm -rf build
