# crestwake build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQUENCER_PORTS := clk rst_n tm tin slice win_lo win_hi trigger laden strobe reset_req reset_hold wake cmp_lo cmp_hi

.PHONY: all rtl sizing wake wake-ss check test signoff clean

all: rtl sizing

# sequencer, synthesised to kit cells and written as a SPICE subcircuit
rtl: build/rtl/cw_sequencer.spice

build/rtl/cw_sequencer.json: rtl/cw_sequencer.sv scripts/synth.ys
	mkdir -p build/rtl
	sed -e 's|{liberty}|$(LIBERTY)|' -e 's|{out}|build/rtl|' scripts/synth.ys > build/rtl/synth.ys
	yosys -q -l build/rtl/synth.log -s build/rtl/synth.ys

build/rtl/cw_sequencer.spice: build/rtl/cw_sequencer.json crestwake/netlist.py
	$(PYTHON) -m crestwake.netlist $< cw_sequencer $@ $(SEQUENCER_PORTS)

# gm/ID, current density and delay tables
sizing:
	$(PYTHON) -m crestwake.sizing --out build/sizing

# main job: whole macro, 100 kHz tone, typical corner
wake: rtl
	$(SIGNOFF) sim signoff/crestwake.toml wake --corner tt --at fin=100e3 --out build/work/wake

wake-ss: rtl
	$(SIGNOFF) sim signoff/crestwake.toml wake --corner ss --at fin=200e3 --out build/work/wake_ss

# tests, then every configuration in signoff/, whole
check: rtl sizing test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
