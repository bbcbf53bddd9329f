# qmod build and checks

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT
PYTHON ?= python3
BUILD := build
JOBS ?= 4
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CORE_CELLS := lo_buf cml_latch cml_buf trip_ref cml2cmos cross_couple cross_couple_weak pulse_and switch_quad
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout

.PHONY: all netlist layout layout-png plots model tx check test signoff crossed pulse-mismatch pulse-path mismatch slow-mismatch clean
.DELETE_ON_ERROR:

all: tx

netlist: $(NETLISTS)

# Netlist one leaf cell as a subcircuit. xschem wants a ~/.xschem folder, so
# it gets a home of its own inside build/.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw the core from the kit's PCells
layout: $(BUILD)/gds/qmod_core.gds $(BUILD)/netlist/qmod_core.spice

$(BUILD)/gds/qmod_core.gds: $(wildcard layout/*.py)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r layout/qmod_core.py -rd out=$(abspath $(@D))

# Collect the core's schematic for LVS: its leaf cells and the levels above
$(BUILD)/netlist/qmod_core.spice: $(CORE_CELLS:%=$(BUILD)/netlist/%.spice) spice/qdiv.spice spice/pulsegen.spice spice/qmod_core.spice
	cat $^ > $@

# Picture of the drawn core for the datasheet
layout-png: $(BUILD)/gds/qmod_core.gds
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd out=doc/qmod_core_layout.png

# Build the real-number model with Verilator
model: $(BUILD)/model/qmod_model

$(BUILD)/model/qmod_model: model/plusargs.sv model/qmod.sv model/qmod_tb.sv
	@mkdir -p $(@D)
	verilator --binary -j $(JOBS) --top-module qmod_tb --Mdir $(BUILD)/model/obj \
	  -o $(abspath $@) $^ >$(BUILD)/model/verilator.log 2>&1 || { cat $(BUILD)/model/verilator.log; exit 1; }

# Datasheet plots from the tx runs of the last signoff run, outside CI
RUNS ?= $(BUILD)/signoff/qmod/spec/tx
plots: model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py --runs $(RUNS) --out doc

tx: netlist layout model
	signoff sim signoff/qmod.toml tx --corner tt --samples 0

test: model
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlist layout model
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlist layout model test signoff

# Block mismatch of the pulse edges, outside CI
pulse-mismatch: netlist
	$(PYTHON) tools/pulse_mismatch.py --jobs $(JOBS)

# Pulse path block testbench on the schematic, outside CI
PULSE_CORNERS ?= tt,ss_cold,ss_hot,ff_cold
pulse-path: netlist
	signoff sim signoff/sweeps/pulse_path.toml pulse_path --schematic --corner $(PULSE_CORNERS) \
	  --samples 0 --at f2lo=4.7e9,4.9e9,5.1e9 -j $(JOBS) --out $(BUILD)/pulse_path

# Model figures over 100 mismatch samples at tt, outside CI
mismatch: netlist layout model
	signoff sim signoff/sweeps/mismatch.toml tx -j $(JOBS) --out $(BUILD)/mismatch

# Whole-circuit rows over eight mismatch samples at ss_cold and ss_hot,
# outside CI
slow-mismatch: netlist layout model
	signoff sim signoff/sweeps/slow_mismatch.toml tx --corner ss_cold,ss_hot --samples 8 \
	  -j $(JOBS) --out $(BUILD)/slow_mismatch

# Crossed corners of the short benches, outside CI
crossed: netlist layout
	signoff sim signoff/sweeps/crossings.toml divider startup -j $(JOBS)

clean:
	rm -rf $(BUILD)
