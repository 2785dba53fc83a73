COSIM_DIR := build/cosim
COSIM_RTL := rtl/gotsag_cosim.v rtl/gotsag_ctrl.sv rtl/gotsag_clock_gate.sv

# table preload for the cosim library, e.g. PRELOAD=64'h2820180c08040000
PRELOAD ?=

# Verilator starts every register at 0, so the internal reset never sees
# a falling edge. --x-initial-edge fires it at time zero, which loads
# PRELOAD into the gated table registers.
COSIM_FLAGS := --top-module gotsag_cosim --x-initial-edge $(if $(PRELOAD),-GPRELOAD=$(PRELOAD))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout layout-plot step test model records params thresholds taps crossings logic noise plots flow clean

all: cosim layout

# the typical load step and its figures
step: cosim
	signoff sim signoff/gotsag.toml step --corner tt

# measurement and controller tests, then every sign-off configuration
test: cosim layout
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

cosim: $(COSIM_DIR)/gotsag_cosim.so

# the pass array, drawn by Magic from the kit's device generators
LAYOUT_DIR := build/layout
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_DIR)/gotsag_pass_array.gds

$(LAYOUT_DIR)/gotsag_pass_array.gds: layout/gotsag_pass_array.tcl
	mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/gotsag_pass_array.tcl > $(LAYOUT_DIR)/magic.log 2>&1
	test -f $@ || { tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }

# the layout picture in doc/, from the GDS
layout-plot: layout
	$(or $(PYTHON_EXE),python3) layout/plot.py --gds $(LAYOUT_DIR)/gotsag_pass_array.gds doc/pass_array_layout.png

# the loop model at every corner and VIN end, then the rows held at tt and VIN 1.80 V;
# MODEL_PARAMS names another parameter folder
model:
	python3 model/run.py $(if $(MODEL_PARAMS),--params $(MODEL_PARAMS))
	python3 model/run.py --corner tt --vin 1.8 --scenario learn --scenario ripple --scenario light $(if $(MODEL_PARAMS),--params $(MODEL_PARAMS))

# learning records of the loop model, 500 steps up from an empty table at every corner and VIN end
records:
	python3 model/records.py --plot build/records/records.png

# the datasheet's curves in doc/, from the last whole sign-off run and make records
plots:
	python3 doc/plots.py

# the output noise estimate of the pass array at a fixed 2 mA code, from .noise
noise:
	signoff sim signoff/gotsag.toml noise --corner tt

# the model's parameters from block runs of the schematic, written to model/params
params:
	python3 model/extract.py
	python3 model/extract.py --corner tt --vin 1.8

# detector trip points over 200 mismatch samples at tt, ss_cold and ff_hot
thresholds:
	python3 bench/thresholds.py

# flash latch trip points over 20 mismatch samples at ss_cold, tt and ff_hot
taps:
	status=0; for corner in ss_cold tt ff_hot; do python3 bench/taps.py --corner $$corner --out build/taps/$$corner || status=1; done; exit $$status

# each block's shortest bench at the crossings of process, temperature, VIN and passives
crossings:
	python3 bench/crossings.py

# the controller's self-checking bench in the loop model's plant at tt
logic:
	python3 tb/logic.py

# The options go through a file because vlnggen hands its arguments to a
# second shell, which breaks on the quote in 64'h. ngspice exits with 0
# even when Verilator fails, so the library and the port order are checked
# afterwards.
$(COSIM_DIR)/gotsag_cosim.so: $(COSIM_RTL) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	echo "$(COSIM_FLAGS)" > $(COSIM_DIR)/verilator.f
	cd $(COSIM_DIR) && ngspice vlnggen -- -f $(CURDIR)/$(COSIM_DIR)/verilator.f $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1
	test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; }
	tr -d '\n' < $(COSIM_DIR)/gotsag_cosim_obj_dir/outputs.h | grep -q 'out0.*out1.*out2'

# the controller through the stock OpenROAD flow, run in build/flow
flow:
	python3 flow/run.py --work build/flow

clean:
	rm -rf build
