# hayfuse

CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/hayfuse.sim.chip/spec/chip/$(CORNER)

.PHONY: all schem sim rtl test check layout pex layout-png model thresh-sweep clean

all: schem rtl

-include rtl/Makefile.inc

# Regenerate the generated netlists and decks
schem:
	tclsh scripts/gen_array.tcl
	tclsh scripts/gen_benches.tcl

# Run the chip testbench at one corner and plot it
sim: schem rtl
	signoff sim signoff/hayfuse.toml chip --corner $(CORNER)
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

model:
	@echo "model: the real-number model rtl/hf_model.sv is not built yet; see signoff/pending"; exit 1

thresh-sweep:
	@echo "thresh-sweep: runs on the real-number model, which is not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build
