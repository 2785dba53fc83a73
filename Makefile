COSIM_DIR := build/cosim
COSIM_RTL := rtl/gotsag_cosim.v rtl/gotsag_ctrl.sv rtl/gotsag_clock_gate.sv

# table preload for the cosim library, e.g. PRELOAD=64'h2820180c08040000
PRELOAD ?=

# Verilator starts every register at 0, so the internal reset never sees
# a falling edge. --x-initial-edge fires it at time zero, which loads
# PRELOAD into the gated table registers.
COSIM_FLAGS := --top-module gotsag_cosim --x-initial-edge $(if $(PRELOAD),-GPRELOAD=$(PRELOAD))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim step test model params thresholds clean

all: cosim

# the typical load step and its figures
step: cosim
	signoff sim signoff/gotsag.toml step --corner tt

# measurement and controller tests, then every sign-off configuration
test: cosim
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

cosim: $(COSIM_DIR)/gotsag_cosim.so

# the loop model at every corner and VIN end, then the rows held at tt and VIN 1.80 V;
# MODEL_PARAMS names another parameter folder
model:
	python3 model/run.py $(if $(MODEL_PARAMS),--params $(MODEL_PARAMS))
	python3 model/run.py --corner tt --vin 1.8 --scenario learn --scenario ripple --scenario light $(if $(MODEL_PARAMS),--params $(MODEL_PARAMS))

# the model's parameters from block runs of the schematic, written to model/params
params:
	python3 model/extract.py
	python3 model/extract.py --corner tt --vin 1.8

# detector trip points over 200 mismatch samples at tt, ss_cold and ff_hot
thresholds:
	python3 bench/thresholds.py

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

clean:
	rm -rf build
