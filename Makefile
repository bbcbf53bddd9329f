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

.PHONY: all netlist tx check test signoff crossed pulse-mismatch clean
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

tx: netlist
	signoff sim signoff/qmod.toml tx --corner tt --samples 0

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlist test signoff

# Block mismatch of the pulse edges, outside CI
pulse-mismatch: netlist
	$(PYTHON) tools/pulse_mismatch.py --jobs $(JOBS)

# Crossed corners of the short benches, outside CI
crossed: netlist
	signoff sim signoff/sweeps/crossings.toml divider startup -j $(JOBS)

clean:
	rm -rf $(BUILD)
