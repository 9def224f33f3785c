# hayfuse

CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Run folders that the datasheet plots are drawn from
PLOT_CORE ?= build/signoff/core/spec/core/typ
PLOT_CHIP ?= build/signoff/hayfuse/spec/chip/typ
PLOT_PROGRAM ?= build/signoff/hayfuse/spec/program/slow
PLOT_MODEL ?= build/signoff/hayfuse/spec/model

.PHONY: all schem sim rtl test check layout pex layout-png plots model thresh-sweep flow logic standby-split clean

all: schem rtl

-include rtl/Makefile.inc

# Regenerate the generated netlists and decks
schem:
	tclsh scripts/gen_array.tcl
	tclsh scripts/gen_benches.tcl

# Each corner's own temperature, from signoff/hayfuse.limits.toml
SIM_TEMP_typ := 27
SIM_TEMP_slow := 125
SIM_TEMP_fast := -40
SIM_TEMP_sf := -40
SIM_TEMP_fs := 125
SIM_TEMP := $(SIM_TEMP_$(CORNER))
SIM_DIR := build/signoff/hayfuse.sim.chip/spec/chip/$(CORNER)_temp_$(SIM_TEMP).0

# Run the chip testbench once at one corner and plot it
# --at replaces the standby row's 125 C, which would otherwise add a second run.
sim: schem rtl layout
	@test -n "$(SIM_TEMP)" || { echo "sim: CORNER must be typ, slow, fast, sf or fs"; exit 2; }
	signoff sim signoff/hayfuse.toml chip --corner $(CORNER) --at temp=$(SIM_TEMP)
	tclsh scripts/plot_chip.tcl $(SIM_DIR) runs/sim-$(CORNER)

test: rtl
	tclsh tests/run.tcl

check: schem rtl layout test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit $$?; \
	done

# Draw the core into build/layout/hf_core.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hf_core.tcl </dev/null

# Extract the drawn core into build/extracted/hf_core.spice
pex: layout
	signoff extract signoff/core.toml hf_core

# Render the drawn core for the documents
layout-png: layout
	$${PYTHON_EXE:-python3} layout/hf_core_png.py build/layout/hf_core.gds doc/hf_core_layout.png

# Draw the datasheet plots into doc/ from earlier runs
plots:
	tclsh scripts/plots.tcl -core $(PLOT_CORE) -chip $(PLOT_CHIP) -program $(PLOT_PROGRAM) -model $(PLOT_MODEL) -out doc

# Run the model testbench at one corner; SAVE_TABLE=1 at typ refreshes tests/cases/hf_model_typ.tbl
model: layout
	signoff sim signoff/hayfuse.toml model --corner $(CORNER)
	@if [ -n "$(SAVE_TABLE)" ]; then \
	    if [ "$(CORNER)" != typ ]; then echo "model: only the typ table is kept in tests/cases"; exit 1; fi; \
	    cp build/signoff/hayfuse.sim.model/spec/model/typ/hf_model_typ.tbl tests/cases/hf_model_typ.tbl; \
	    echo "model: copied the typ table to tests/cases/hf_model_typ.tbl"; \
	fi

# Run the long record on the model into runs/thresh-sweep (about 12 minutes on one core)
thresh-sweep: layout
	tclsh scripts/thresh_sweep.tcl runs/thresh-sweep

# Split the standby current by block and supply at the standby row's corner, with the
# clock stopped low and high, into build/standby (about 3 minutes on one core)
standby-split: pex
	tclsh tb/standby/standby_split.tcl

# Take hf_ctrl through the stock OpenROAD flow into build/flow/run
flow:
	tclsh flow/hf_ctrl.tcl

# Run the logic testbench and the reset test
logic:
	signoff sim signoff/hayfuse.toml logic --corner typ

clean:
	rm -rf build
