PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

CONFIG := signoff/dondualbias.toml
CELLS := bias ota cmfb tgate comparator clkgen dacsel outbuf
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# magic sums extracted capacitance in an order that follows its heap addresses, so its values differ
# in the sixth digit from run to run unless address randomisation is off
MAGIC := setarch $(shell uname -m) -R magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all cells layout picture unit signoff signoff-int1 signoff-int1-run signoff-models-run test demo logic flow ic timing crossings tables clean

all: cells

cells: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layout: build/layout/int1.gds build/extracted/ota.spice

# magic saves every cell in the folder it runs in, so it starts from an empty one
build/layout/int1.gds: layout/int1.tcl
	rm -f build/layout/*.mag build/layout/*.gds
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/int1.tcl > magic.log 2>&1 < /dev/null
	@if grep -q '^int1.tcl:' build/layout/magic.log || [ ! -s $@ ]; then grep '^int1.tcl:' build/layout/magic.log; rm -f $@; exit 1; fi

# the simulated ota: magic's extraction with its parallel fingers merged, since one device per
# finger more than doubled the transistor count of each modulator run
OTA_PORTS := VDD VSS INP INN OUTP OUTN CMC CMREF IREF

build/extracted/ota.spice: build/layout/int1.gds layout/extract.tcl scripts/fingers.tcl
	rm -f build/extracted/ota.*
	mkdir -p build/extracted
	cd build/extracted && EXTRACT_CELL=ota $(MAGIC) ../../layout/extract.tcl > magic.log 2>&1 < /dev/null
	tclsh scripts/fingers.tcl build/extracted/ota.magic.spice $@ $(OTA_PORTS)

picture: build/int1.png

build/int1.png: build/layout/int1.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# the integrator's schematic for lvs, without the estimated wire loads that the modulator benches keep
build/layout/int1.spice: spice/int1.sp
	@mkdir -p build/layout
	grep -v ' cparasitic ' $< > $@

signoff-int1: cells layout build/layout/int1.spice
	signoff run signoff/int1.toml -j 2

unit:
	tclsh tests/run.tcl

signoff: cells layout build/layout/int1.spice
	$(MAKE) -j 2 -k signoff-int1-run signoff-models-run

# the unit tests and the two configurations run side by side, and every part runs whether or not
# another fails
test: cells layout build/layout/int1.spice
	$(MAKE) -j 3 -k unit signoff-int1-run signoff-models-run

signoff-int1-run:
	signoff run signoff/int1.toml -j 2

signoff-models-run:
	signoff run $(CONFIG)

demo: cells layout
	signoff sim $(CONFIG) dc_fast --corner tt --samples 0 -j 1

# the decimator's testbench around the model and its reset testbench
logic: cells layout
	signoff sim $(CONFIG) logic --corner tt --samples 0 -j 1

# the decimator through the stock openroad flow, with its violations and slack at both libraries
flow:
	tclsh scripts/flow.tcl -work build/flow

# the datasheet's specification tables, from the reports of a sign-off run
RUN ?= build/signoff

tables:
	tclsh scripts/spectable.tcl doc/spec_dsm.rst $(RUN)/dondualbias/report.json signoff/dondualbias.limits.toml signoff/dondualbias.toml
	tclsh scripts/spectable.tcl doc/spec_int1.rst $(RUN)/int1/report.json signoff/int1.toml

ic: cells layout
	signoff sim $(CONFIG) ic --corner tt --out $(IC_RUNS).ic
	signoff sim $(CONFIG) ic_op --corner tt --schematic -j 1 --out $(IC_RUNS).ic_op
	tclsh scripts/icfit.tcl $(IC_RUNS).ic/spec/ic/tt/ic_sweep.dat > $(IC_FIT)
	tclsh scripts/icreport.tcl $(IC_FIT) $(IC_RUNS).ic_op/spec/ic_op/tt/ic_op.dat build/cells/ota.spice > $(IC_REPORT).partial
	mv $(IC_REPORT).partial $(IC_REPORT)
	cat $(IC_REPORT)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low,ss_hot_low,ss_cold_low,ss_passive_bcs,ff_passive_wcs

crossings: cells layout
	signoff sim crossings/crossings.toml clkgen ota1 ota2 noise loop --corner $(CROSSINGS) --out build/crossings

timing: cells layout
	signoff sim $(CONFIG) timing --corner tt

# the datasheet's plots, from the sign-off run under RUN and the output of make ic
PLOTDATA ?= build/plots
IC_RUNS ?= build/signoff/dondualbias.sim
IC_FIT ?= build/ic_fit.txt
IC_REPORT ?= build/ic_report.txt
PLOTS := doc/plots/spectrum.png doc/plots/sinc2.png doc/plots/ic.png doc/plots/int1_layout.png
PLOT := python3 doc/plots/plot.py

.PHONY: plots matplotlib FORCE

plots: $(PLOTS)

# matplotlib does not come with the machine's python, so the first plot installs it from PyPI
matplotlib:
	@python3 -c 'import matplotlib' 2>/dev/null || { echo "matplotlib is missing, installing it with pip"; python3 -m pip install --user matplotlib; }

# the plot data is remade on every call, since RUN can name another run with older files
FORCE:

# the model bench's rates and tones, which sndr.tcl checks against the largest in-band bin
$(PLOTDATA)/spectrum_fast.txt: $(RUN)/dondualbias/spec/model/tt/fast.bits FORCE
	@mkdir -p $(@D)
	tclsh doc/plots/plotdata.tcl spectrum -bits $< -fs 2048000 -band 4000 -cycles 401 -out $@

$(PLOTDATA)/spectrum_slow.txt: $(RUN)/dondualbias/spec/model/tt/slow.bits FORCE
	@mkdir -p $(@D)
	tclsh doc/plots/plotdata.tcl spectrum -bits $< -fs 250000 -band 500 -cycles 103 -out $@

$(PLOTDATA)/sinc2_%.txt: $(RUN)/dondualbias/spec/dc_%/tt/params.txt FORCE
	@mkdir -p $(@D)
	tclsh doc/plots/plotdata.tcl sinc2 -run $(<D) -out $@

$(IC_REPORT):
	$(MAKE) ic

$(PLOTDATA)/ic.txt: $(IC_REPORT) FORCE
	@mkdir -p $(@D)
	tclsh doc/plots/plotdata.tcl ic -report $< -out $@

doc/plots/spectrum.png: $(PLOTDATA)/spectrum_fast.txt $(PLOTDATA)/spectrum_slow.txt | matplotlib
	$(PLOT) spectrum $^ $@

doc/plots/sinc2.png: $(PLOTDATA)/sinc2_fast.txt $(PLOTDATA)/sinc2_slow.txt | matplotlib
	$(PLOT) sinc2 $^ $@

doc/plots/ic.png: $(PLOTDATA)/ic.txt | matplotlib
	$(PLOT) ic $< $@

doc/plots/int1_layout.png: build/int1.png FORCE | matplotlib
	$(PLOT) layout $< $@

clean:
	rm -rf build
