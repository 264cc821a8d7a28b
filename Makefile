SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
TYP_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS  := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# run beside the others: its 1 ms ramp is the longest single run
SIDE_CONFIG := signoff/girder_vref_sequencing.toml
MAIN_CONFIGS := $(filter-out $(SIDE_CONFIG),$(SIGNOFF_CONFIGS))
PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlist rtl typ test unit rtl-test signoff crossings clean layout extracted \
        model-sweeps datasheet-plots python-packages flow spread-long

all: netlist rtl typ

# xschem leaf cells -> SPICE subcircuits
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(BUILD)/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >$(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# drawn core: Magic layout with EXTBlock added, extraction with selft=0
layout: $(BUILD)/layout/vref_core.gds

$(BUILD)/layout/vref_core.gds: layout/vref_core.tcl layout/extblock.py
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/vref_core_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_core.tcl \
	  >$(BUILD)/layout/magic.log 2>&1 </dev/null || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }
	@test -s $(BUILD)/layout/vref_core_magic.gds \
	  || { echo "magic wrote no GDS"; tail -n 20 $(BUILD)/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $(BUILD)/layout/vref_core_magic.gds $@

extracted: $(BUILD)/extracted/vref_core_selft0.spice

$(BUILD)/extracted/vref_core_selft0.spice: $(BUILD)/layout/vref_core.gds $(BUILD)/xschem/vref_core.spice \
    layout/selft0.py signoff/vref_core.toml
	rm -f $(BUILD)/extracted/vref_core.spice $@
	signoff extract -j 1 -D own_extraction= signoff/vref_core.toml vref_core
	$(PYTHON) layout/selft0.py $(BUILD)/extracted/vref_core.spice $@

# the core's picture names each unit by its device, from the matching check's assignment
doc/vref_core_layout.png: $(BUILD)/layout/vref_core.gds $(BUILD)/xschem/vref_core.spice \
    layout/plot_layout.py layout/match_check.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@ 1800 $(BUILD)/xschem/vref_core.spice

# calibration logic: Icarus image for d_cosim, Yosys netlist, OpenSTA power
rtl: $(BUILD)/rtl/vref_cal.vvp $(BUILD)/rtl/vref_cal_power.txt

$(BUILD)/rtl/vref_cal.vvp: rtl/vref_cal.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/vref_cal_syn.v: rtl/vref_cal.sv rtl/synth.ys rtl/synth.tcl
	@mkdir -p $(BUILD)/rtl
	TYP_LIB=$(TYP_LIB) yosys -q -l $(BUILD)/rtl/synth.log -s rtl/synth.ys
	@test -s $@ || { echo "yosys wrote no netlist"; exit 1; }

$(BUILD)/rtl/vref_cal_power.txt: $(BUILD)/rtl/vref_cal_syn.v rtl/power.tcl
	TYP_LIB=$(TYP_LIB) NETLIST=$< sta -no_init -exit rtl/power.tcl >$(BUILD)/rtl/power.log 2>&1 \
	  || { cat $(BUILD)/rtl/power.log; exit 1; }
	grep -E '^logic_ua = [0-9.eE+-]+$$' $(BUILD)/rtl/power.log >$@ \
	  || { echo "no 'logic_ua = number' in the OpenSTA report"; cat $(BUILD)/rtl/power.log; exit 1; }
	@cat $@

# calibration logic through the kit's stock OpenROAD flow, outside CI's signoff run (which runs
# the same script as the bench flow); build/flow holds the flow's folders and the timing logs
FLOW_JOBS ?= 1
FLOW_GDS  := $(BUILD)/flow/orfs/results/ihp-sg13g2/vref_cal/base/6_final.gds

flow:
	@mkdir -p $(BUILD)/flow
	$(PYTHON) flow/flow.py $(BUILD)/flow --jobs $(FLOW_JOBS) | tee $(BUILD)/flow/figures.txt; \
	  exit $${PIPESTATUS[0]}

doc/vref_cal_layout.png: $(FLOW_GDS) layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@ 800

# the whole IP once at the typical corner
typ: netlist rtl layout extracted
	signoff sim benches/typical.toml startup --corner tt --samples 0 | tee $(BUILD)/typ.log
	@grep -Eq '^startup tt: .*vref=' $(BUILD)/typ.log || { echo "no startup figures"; exit 1; }

# the datasheet's curves (doc/img/*.png) from a finished signoff run and the model's sweeps;
# PLOTS picks some of them (doc/plots.py --help)
RUN    ?= $(BUILD)/signoff/girder_vref
SWEEPS ?= $(BUILD)/model/sweeps
PLOTS  ?=

datasheet-plots: python-packages
	$(PYTHON) doc/plots.py $(RUN) --sweeps $(SWEEPS) --out doc/img $(if $(PLOTS),--only $(PLOTS))

python-packages:
	$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null \
	  || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

# tests
test: unit signoff

unit: rtl-test python-packages
	$(PYTHON) -m pytest -q tests

rtl-test: rtl/vref_cal.sv tests/rtl/tb_vref_cal.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/tb_vref_cal.vvp tests/rtl/tb_vref_cal.sv rtl/vref_cal.sv
	vvp -n $(BUILD)/rtl/tb_vref_cal.vvp | tee $(BUILD)/rtl/tb_vref_cal.log
	@grep -q '^failures = 0$$' $(BUILD)/rtl/tb_vref_cal.log || { echo "RTL test failed"; exit 1; }

signoff: netlist rtl layout extracted
	@mkdir -p $(BUILD)
	@side=$(BUILD)/$$(basename $(SIDE_CONFIG) .toml).signoff; \
	side_cores=$$(( $$(nproc) >= 4 ? 2 : 1 )); \
	( signoff run -j $$side_cores $(SIDE_CONFIG) >$$side.log 2>&1; echo $$? >$$side.rc ) & \
	rc=0; \
	for c in $(MAIN_CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee $(BUILD)/$$(basename $$c .toml).signoff.log; \
	  one=$${PIPESTATUS[0]}; \
	  if [ $$one -ne 0 ]; then echo "signoff run $$c: exit $$one"; rc=1; fi; \
	  tail -n 1 $(BUILD)/$$(basename $$c .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' \
	    || { echo "signoff run $$c did not end in PASS or OPEN"; rc=1; }; \
	done; \
	wait; \
	echo "== signoff run $(SIDE_CONFIG) (run beside, with -j $$side_cores)"; \
	cat $$side.log; \
	one=$$(cat $$side.rc); \
	if [ "$$one" != 0 ]; then echo "signoff run $(SIDE_CONFIG): exit $$one"; rc=1; fi; \
	tail -n 1 $$side.log | grep -Eq '^SIGNOFF (PASS|OPEN)' \
	  || { echo "signoff run $(SIDE_CONFIG) did not end in PASS or OPEN"; rc=1; }; \
	exit $$rc

# crossings outside CI: every block bench at every corner of the crossings configuration, two
# simulations at a time; build/crossings holds table.md, values.csv and each run's deck and log
CROSSINGS := crossings/girder_vref_crossings.toml
CROSSING_BENCHES := core_start supply_trip trim loop amp_ol dac latch levels

crossings: netlist
	@mkdir -p $(BUILD)
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j 2 --out $(BUILD)/crossings \
	  2>&1 | tee $(BUILD)/crossings.log; exit $${PIPESTATUS[0]}

# the long spread record outside CI: 200 draws at tt, 100 at slow_cold and at fast_hot, on seeds
# CI does not use; writes doc/spread-long.md with its commands (SPREAD_CORES cores at a time)
SPREAD_CORES ?= 4
spread-long: netlist rtl layout extracted python-packages
	@rm -rf $(BUILD)/spread-long
	$(PYTHON) benches/spread_long.py --out $(BUILD)/spread-long -j $(SPREAD_CORES)

# the model's long records: the model bench at each corner, then CSV in build/model/sweeps/
MODEL_CORNERS := tt slow_cold fast_hot

model-sweeps: netlist layout extracted
	@mkdir -p $(BUILD)/model
	@for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/girder_vref.toml model --corner $$c --samples 0 --out $(BUILD)/model/$$c \
	    2>&1 | tee $(BUILD)/model/$$c.log; \
	  rc=$${PIPESTATUS[0]}; \
	  if [ $$rc -ne 0 ]; then echo "model bench at $$c: exit $$rc"; exit $$rc; fi; \
	done
	$(PYTHON) model/sweeps.py $(BUILD)/model $(MODEL_CORNERS)

clean:
	rm -rf $(BUILD)
