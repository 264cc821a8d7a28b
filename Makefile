# GIRDER-VREF build.  `make` builds everything from source and runs the whole IP at the
# typical corner; `make test` runs the project's own tests, then `signoff run` on each
# configuration in signoff/.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS  := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl typ test unit signoff clean

all: netlist rtl typ

# ---- xschem leaf cells -> SPICE subcircuits ------------------------------------------------
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(BUILD)/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >$(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

clean:
	rm -rf $(BUILD)
