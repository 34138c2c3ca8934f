# eggwake_sar build

PDK_ROOT ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow

export PDK_ROOT
export FLOW_HOME

.PHONY: all views rtl synth cdac layout test clean crossings flow datasheet

# Build every view, then run the wake bench at tt
all: views
	signoff sim signoff/eggwake.toml wake --corner tt --samples 0 --out build/wake_tt
	@grep -h "^code_pos\|^code_neg\|^latency_us\|^function_ok" build/wake_tt/spec/wake/tt/run.log

views: rtl synth cdac flow

# Build every view, test the model and its measurement code, then sign off the
# drawn detector and the macro
test: views build/layout/detector.gds build/model.vvp
	status=0; \
	tclsh tests/measure.test || status=1; \
	tclsh tests/model.test || status=1; \
	signoff run signoff/detector.toml || status=1; \
	signoff run signoff/eggwake.toml || status=1; \
	exit $$status

rtl: build/sar_ctrl.vvp

synth: build/sar_ctrl.v build/sar_ctrl_gates.spice

# Icarus image for d_cosim
# FUNCTIONAL selects the kit's zero-delay cell models, without timing checks.
build/sar_ctrl.vvp: rtl/sar_ctrl.sv benches/sar_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sar_ctrl_cosim -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^

# Model testbench with the controller and the kit's cells
MODEL_SOURCES := rtl/sar_ctrl.sv model/eggwake_analog_model.sv model/eggwake_macro_model.sv model/model_tb.sv

build/model.vvp: $(MODEL_SOURCES)
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s model_tb -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^

# Tests of the model and of its ENOB and DNL code
.PHONY: measure-test model-test

measure-test:
	tclsh tests/measure.test

model-test: build/model.vvp
	tclsh tests/model.test

# Gate netlist and its SPICE subcircuit
build/sar_ctrl.v: rtl/sar_ctrl.sv flow/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -c flow/synth.tcl

build/sar_ctrl_gates.spice: build/sar_ctrl.v flow/gates2spice.tcl
	tclsh flow/gates2spice.tcl $< $(KIT_SPICE) $@

# Routed controller from the stock OpenROAD flow, and its SPICE subcircuit
FLOW_RESULTS := build/flow/results/sky130hd/sar_ctrl/base
FLOW_SOURCES := rtl/sar_ctrl.sv flow/flow.sh flow/config.mk flow/sar_ctrl.sdc \
  flow/pre_cts.tcl flow/post_cts.tcl flow/corner_slack.tcl flow/tie_padding.tcl flow/clock_check.tcl

flow: build/sar_ctrl_routed.spice

$(FLOW_RESULTS)/6_final.v: $(FLOW_SOURCES)
	flow/flow.sh

build/sar_ctrl_routed.spice: $(FLOW_RESULTS)/6_final.v flow/gates2spice.tcl
	tclsh flow/gates2spice.tcl -subckt sar_ctrl_routed -spef $(FLOW_RESULTS)/6_final.spef \
	  $< $(KIT_SPICE) $@

# Capacitor array, typed out again for the rebuilt check
cdac: build/cdac.spice

build/cdac.spice: cells/cdac.tcl
	mkdir -p build
	tclsh cells/cdac.tcl $@

# Detector layout from the kit's generators, and its plot
layout: build/layout/detector.gds doc/detector_layout.png

build/layout/detector.gds: layout/detector.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/detector.tcl

doc/detector_layout.png: build/layout/detector.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Shortest bench of each block at the crossings of process, supply, temperature
# and passives that the specification's ranges allow
CROSSINGS := ff_low_hot ff_low_cold ss_low_hot ss_high_cold ff_high_cold ss_passives_low ff_passives_high
CROSSING_BENCHES := startup threshold sampler comparator convert
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c)/$(b).txt))

crossings: views $(CROSSING_RUNS)
	@cat $(CROSSING_RUNS) | grep -v "^Not a sign-off"

build/crossings/%.txt: crossings/eggwake_crossings.toml
	mkdir -p $(dir $@)
	signoff sim crossings/eggwake_crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	  --schematic --samples 0 --out build/crossings/$*.run > $@ 2>&1; echo "exit status $$?" >> $@

# Datasheet plots from the runs of the last make test
datasheet: doc/detector_layout.png
	python3 doc/plots.py build/signoff/eggwake doc

clean:
	rm -rf build
