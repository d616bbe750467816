PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/dondualbias.toml
CELLS := bias ota cmfb tgate comparator clkgen dacsel outbuf
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all cells unit signoff test demo ic timing clean

all: cells

cells: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

unit:
	tclsh tests/run.tcl

signoff: cells
	signoff run $(CONFIG)

test: cells unit signoff

demo: cells
	signoff sim $(CONFIG) dc_fast --corner tt --samples 0 -j 1

ic: cells
	signoff sim $(CONFIG) ic --corner tt
	signoff sim $(CONFIG) ic_op --corner tt
	tclsh scripts/icfit.tcl build/signoff/dondualbias.sim.ic/spec/ic/tt/ic_sweep.dat > build/ic_fit.txt
	tclsh scripts/icreport.tcl build/ic_fit.txt build/signoff/dondualbias.sim.ic_op/spec/ic_op/tt/ic_op.dat build/cells/ota.spice

timing: cells
	signoff sim $(CONFIG) timing --corner tt

clean:
	rm -rf build
