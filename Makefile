CELLS := gm mirror disc dac_array dac_ref calcmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt

.PHONY: all netlist logic channel bench crossings test tcltest logictest signoff check clean

all: netlist logic

# leaf cells from xschem
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# search logic for d_cosim
logic: build/logic/search.vvp

build/logic/search.vvp: rtl/search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# whole channel at one corner
channel: all
	signoff sim signoff/channel.toml channel --corner $(CORNER)

bench: all
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

# front end and trim at the crossings of process, supply and temperature, outside CI
CROSSINGS := ss_cold_rc_typical,ff_hot_low_vdd,ss_cold_high_vdd,ff_hot_rc_high,ss_cold_rc_low
crossings: all
	signoff sim signoff/crossings.toml frontend trim --corner $(CROSSINGS) --samples 0 -j 2 --out build/sim/crossings

# tests
tcltest:
	tclsh tests/tcl/all.tcl

logictest:
	tclsh tests/logic/run.tcl

signoff: all
	signoff run signoff/channel.toml

check:
	sh tests/check.sh

clean:
	rm -rf build
