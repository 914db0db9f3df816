CELLS := gm mirror disc dac_array dac_ref calcmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist logic layout model png channel bench crossings test tcltest logictest signoff check clean

all: netlist logic layout model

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

# channel model for ngspice
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# drawn blocks, from their Magic scripts
layout: build/layout/dac_array.gds build/layout/disc.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# layout picture for the documents
png: doc/dac_array_layout.png doc/disc_layout.png

doc/dac_array_layout.png: build/layout/dac_array.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 1200

doc/disc_layout.png: build/layout/disc.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 1600

# whole channel at one corner
channel: all
	signoff sim signoff/channel.toml channel --corner $(CORNER)

bench: all
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

# front end and trim at the crossings of process, supply and temperature, outside CI
CROSSINGS := ss_cold_rc_typical,ff_hot_low_vdd,ss_cold_high_vdd,ff_hot_rc_high,ss_cold_rc_low
crossings: all
	signoff sim signoff/crossings.toml frontend trim --corner $(CROSSINGS) --samples 0 -j 2 --out build/sim/crossings

# long records on the channel model, outside CI; figures in doc/model.rst
.PHONY: records records-model records-tot records-offset records-yield
records: records-tot records-offset records-yield

records-model: all
	signoff sim signoff/channel.toml model --corner tt,ss_cold --samples 0 -j 2 --out build/records/model

records-tot: records-model
	signoff sim benches/records/records.toml tot_curve --corner tt --samples 0 -j 2 --out build/records/tot
	cp build/records/tot/spec/tot_curve/tt/tot_curve.csv build/records/tot_curve.csv

records-offset: records-model
	signoff sim benches/records/records.toml offset --corner tt --samples 0 -j 2 --out build/records/offset
	cp build/records/offset/spec/offset/tt/offset.csv build/records/offset.csv

records-yield: records-model
	signoff sim benches/records/records.toml yield --corner ss_cold --samples 0 -j 2 --out build/records/yield
	cp build/records/yield/spec/yield/ss_cold/yield.csv build/records/yield.csv

# tests
tcltest:
	tclsh tests/tcl/all.tcl

logictest:
	tclsh tests/logic/run.tcl unit

signoff: all
	signoff run signoff/channel.toml

check:
	sh tests/check.sh

clean:
	rm -rf build
