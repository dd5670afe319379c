# caitrimsar build, simulation and checks

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/caitrimsar.toml

CELLS := sampler cdac slice bank ready_bit ready_chain trim_string
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic sim check sampler-check crossed mismatch clean

all: netlists logic layout

# schematics
# xschem wants a writable ~/.xschem, so it gets a home of its own under build/.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | build/xschem build/home/.xschem
	cd xschem && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem $(notdir $<)
	test -s $@

# the bank's netlist carries the slice, the chain's its bits and gates
build/xschem/bank.spice: xschem/slice.sch
build/xschem/ready_bit.spice build/xschem/ready_chain.spice: $(wildcard xschem/chain_*.sch) xschem/ready_bit.sch

build/xschem build/home/.xschem:
	mkdir -p $@

# logic
# vlnggen builds NAME.so and NAME_obj_dir in the folder where it runs, and ngspice exits 0
# even when Verilator fails, so every library is checked afterwards. The shim wires the
# d_cosim vectors in the order of Verilator's header, which is checked against the
# order that the wrappers document.
COSIM := build/cosim
COSIM_LIBS := $(COSIM)/cal_cosim.so $(COSIM)/residual_seq.so $(COSIM)/trim_seq.so $(COSIM)/chain_seq.so \
  $(COSIM)/trip_cosim.so
HELPER_SOURCES := tb/search_seq.sv rtl/cal_ctrl.sv
HELPER_PORTS := status code_12 code_34 code_56 trim_high trim_low

logic: $(COSIM_LIBS)

$(COSIM)/cal_cosim.so: rtl/cal_cosim.v rtl/cal_ctrl.sv
$(COSIM)/cal_cosim.so: PORTS := status trim_high trim_low
$(COSIM)/residual_seq.so: tb/residual_seq.v $(HELPER_SOURCES)
$(COSIM)/residual_seq.so: PORTS := $(HELPER_PORTS)
$(COSIM)/trim_seq.so: tb/trim_seq.v $(HELPER_SOURCES)
$(COSIM)/trim_seq.so: PORTS := $(HELPER_PORTS)
$(COSIM)/chain_seq.so: tb/chain_seq.v $(HELPER_SOURCES)
$(COSIM)/chain_seq.so: PORTS := $(HELPER_PORTS)
$(COSIM)/trip_cosim.so: tb/trip_cosim.v tb/trip_seq.sv rtl/cal_ctrl.sv
$(COSIM)/trip_cosim.so: PORTS := status trim_high trim_low

$(COSIM_LIBS): | $(COSIM)
	rm -rf $@ $(@:.so=_obj_dir)
	cd $(COSIM) && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > $(notdir $(@:.so=.log)) 2>&1
	test -s $@ || { cat $(@:.so=.log); exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z0-9_]*\),.*/\1/p' $(@:.so=_obj_dir)/outputs.h | xargs)" = "$(PORTS)"

$(COSIM) build/logic:
	mkdir -p $@

.PHONY: logic-test
logic-test: | build/logic
	verilator --lint-only -Wall rtl/cal_ctrl.sv
	iverilog -g2012 -o build/logic/cal_ctrl_tb.vvp rtl/cal_ctrl.sv tb/cal_ctrl_tb.sv
	vvp -n build/logic/cal_ctrl_tb.vvp

# simulation
sim: all
	signoff sim $(CONFIG) convert --corner tt --at fclk=40e6

# sampler switches at ss_cold, with the plot for the datasheet
sampler-check: build/xschem/sampler.spice build/xschem/ready_chain.spice
	mkdir -p build/sampler_ron
	cd build/sampler_ron && printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit && ngspice -b ../../benches/sampler_ron.sp > sampler_ron.log
	grep -E '^(ron|tau|settle)_' build/sampler_ron/sampler_ron.log
	$(PYTHON) benches/sampler_ron_plot.py build/sampler_ron/sampler_ron.dat doc/plots/sampler_ron.png

# benches at the crossed corners, outside CI
crossed: all
	signoff run benches/crossed.toml

# the whole converter on two mismatch samples at each corner, every code printed, outside CI;
# the record in doc/ is written whatever the rows read
mismatch: all
	status=0; signoff sim benches/mismatch.toml mismatch --samples 2 -j 2 --out build/signoff/mismatch || status=$$?; \
	  $(PYTHON) benches/mismatch_record.py "$$(git rev-parse --short HEAD)" doc/mismatch.rst build/signoff/mismatch && \
	  exit $$status

# checks
# Every configuration in signoff/ is run, and a failed one fails the check after the rest have run.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# layout
# Magic draws the slice and the bank from layout/bank.tcl and writes GDS, with the places where
# the extraction labels the slices' inner nets.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT := build/layout/slice.gds build/layout/bank.gds build/layout/bank_nets.txt
PEX := build/pex/bank.spice

.PHONY: layout layout-plot pex
layout: $(LAYOUT) $(PEX)
pex: $(PEX)

# the bank plot in doc/, through KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-plot: build/layout/bank.gds
	$(KLAYOUT_PYTHON) layout/bank_png.py build/layout/bank.gds doc/plots/bank_layout.png

$(LAYOUT) &: layout/bank.tcl
	mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/bank.tcl > build/layout/magic.log 2>&1 < /dev/null
	grep -a '^slice .* tracks$$' build/layout/magic.log
	test -s build/layout/bank.gds && test -s build/layout/slice.gds && test -s build/layout/bank_nets.txt

# the bank's extraction for simulation, capacitance only, parallel copies merged
$(PEX): $(LAYOUT) layout/extract.tcl layout/bank_pex.py build/xschem/bank.spice
	mkdir -p build/pex
	LAYOUT_DIR=build/layout PEX_DIR=build/pex magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/pex/magic.log 2>&1 < /dev/null
	grep -q '^extraction finished' build/pex/magic.log || { cat build/pex/magic.log; exit 1; }
	$(PYTHON) layout/bank_pex.py build/pex/bank_flat.spice build/xschem/bank.spice $@
