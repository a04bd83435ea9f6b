# ALFIS build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
RTL := rtl/phase_gen.sv rtl/phase_gen_cosim.sv
PYTHON_EXE ?= python3

.PHONY: all netlists rtl layout layout-png test channel flow signoff crossings records plots clean

all: netlists rtl layout

netlists: $(NETLISTS)

rtl: build/rtl/phase_gen_cosim.vvp

# netlist one schematic; xschem wants a ~/.xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# compile the phase generator for d_cosim
build/rtl/phase_gen_cosim.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s phase_gen_cosim $(RTL)

test: all
	tclsh tests/run.tcl

# run the channel at typical and print its held samples
channel: all
	signoff sim signoff/alfis.toml channel --corner tt
	@grep '^pixel' build/signoff/alfis.sim.channel/spec/channel/tt/post.log

# route and time the phase generator in the stock flow
flow:
	tclsh flow/phase_flow.tcl

signoff: all
	signoff run signoff/alfis.toml
	signoff run signoff/cds_core.toml

# run each block's shortest bench at the crossings of the ranges
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := channel t0_stream preamp_loop buffer_loop sample_hold_loop bias_startup
# trim at 27 C and its code at 0 and 70 C where the passives cross the FETs,
# and the code picked at 1.8 V held at fast FETs at 1.71 and 1.89 V, 27 C,
# and at 1.71 V and 70 C
TRIM_CROSSINGS := ss_passives_low_cold ss_passives_low_hot ff_passives_high_cold ff_passives_high_hot
TRIM_NOMINAL_CROSSINGS := ff_low_supply ff_high_supply ff_hot_low_supply
crossings: all
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/$$bench.$$corner.log; \
	done; done; \
	for corner in $(TRIM_CROSSINGS); do \
	  signoff sim benches/crossings.toml trim --corner $$corner --samples 0 > build/crossings/trim.$$corner.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/trim.$$corner.log; \
	done; \
	for corner in $(TRIM_NOMINAL_CROSSINGS); do \
	  signoff sim benches/crossings.toml trim_nominal --corner $$corner --samples 0 > build/crossings/trim_nominal.$$corner.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/trim_nominal.$$corner.log; \
	done; exit $$status

layout: build/layout/cds_core.gds

# draw the CDS core in Magic from the kit's device generators
build/layout/cds_core.gds: layout/cds_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cds_core.tcl

# render the drawn core for the README
layout-png: build/layout/cds_core.gds
	$(PYTHON_EXE) -c 'import klayout.lay as lay; view = lay.LayoutView(); \
	view.load_layout("build/layout/cds_core.gds", 0); \
	view.load_layer_props("$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp"); \
	view.max_hier(); view.zoom_fit(); view.save_image("doc/cds_core_layout.png", 800, 600)'

clean:
	rm -rf build

# record the lambda sweep, the model's SNR curve and fine-grid linearity
RECORD_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
RECORDS := $(patsubst %,build/records/%.log,$(RECORD_CORNERS))
records: $(RECORDS) build/records/production_trim.txt
	@grep -h -E '^lambda_sweep|^t0 ' $(RECORDS)
	@cat build/records/production_trim.txt

build/records/%.log: all
	@mkdir -p build/records
	signoff sim benches/records.toml lambda_sweep --corner $* --out build/records/$* > $@ 2>&1 || { tail -n 20 $@; exit 1; }
	@cp build/records/$*/spec/lambda_sweep/$*/command.log build/records/$*.command.log

# gain at every trim code at 27 C at ss, tt and ff, and the production table
TRIM_CORNERS := ss_cold tt ff_cold
TRIM_GAINS := $(patsubst %,build/records/trim_%.gains,$(TRIM_CORNERS))
build/records/trim_%.gains: all
	@mkdir -p build/records
	signoff sim benches/records.toml trim_table --corner $* --out build/records/trim_$* > build/records/trim_$*.log 2>&1 || { tail -n 20 build/records/trim_$*.log; exit 1; }
	cp build/records/trim_$*/spec/trim_table/$*/gains.txt $@

build/records/production_trim.txt: $(TRIM_GAINS)
	tclsh benches/production_trim.tcl $^ > $@

# draw the datasheet's plots from the records at typical
plots:
	gnuplot -e "records='build/records/tt/spec/lambda_sweep/tt'" doc/plots.gp
