# ennsar3b build

BUILD := build
COSIM := $(BUILD)/cosim
COSIM_LIB := $(COSIM)/sar_ctrl.so
RTL := rtl/sar_ctrl.sv

.PHONY: all rtl gds state layout-plot python-deps logic-test python-test signoff test sine crossings clean

all: rtl gds state

rtl: $(COSIM_LIB)

# Draw the comparator slice
# The script also writes the slice's schematic without the estimated wire loads, which LVS
# compares against.
PYTHON_EXE ?= /opt/eda/bin/python3
SLICE_GDS := $(BUILD)/gds/slice.gds
gds: $(SLICE_GDS)

$(SLICE_GDS): layout/slice.py cells/slice.sp cells/dac_array.sp cells/comparator.sp
	$(PYTHON_EXE) layout/slice.py --gds $@ --schematic $(BUILD)/work/layout/slice_schematic.sp

# Redraw the layout plot of the README
layout-plot: $(SLICE_GDS)
	$(PYTHON_EXE) layout/plot_slice.py --gds $(SLICE_GDS) --png doc/plots/slice_layout.png

# Write the converter benches' initial state
# The .ic lines name every DAC unit's inner node as the benches' slice netlist places it.
SLICE_NETLIST := cells/slice.sp cells/dac_array.sp
STATE := $(BUILD)/state/initial_state.sp
state: $(STATE)

$(STATE): benches/initial_state.py $(SLICE_NETLIST)
	python3 benches/initial_state.py --slice $(SLICE_NETLIST) --out $(BUILD)/state

# Build the d_cosim library in a fresh folder, because vlnggen refuses to run
# beside a stale inputs.h. vlnggen names its library only after a .v source,
# so the RTL is linked in as sar_ctrl.v and compiled with -sv.
$(COSIM_LIB): $(RTL)
	@echo "building $@ from $(RTL)"
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	ln -s $(abspath $(RTL)) $(COSIM)/sar_ctrl.v
	cd $(COSIM) && ngspice vlnggen -- -sv -Wall sar_ctrl.v > vlnggen.log 2>&1
	@test -f $@ || (tail -40 $(COSIM)/vlnggen.log; echo "vlnggen made no library"; false)
	@echo "built $@"

# Install the Python packages of the measurements and plots
python-deps:
	PIP_ROOT_USER_ACTION=ignore python3 -m pip install -q -r requirements.txt

logic-test:
	@tests/logic/run_tests.sh

python-test: python-deps
	python3 -m pytest -q tests

# Sign off every configuration in signoff/
signoff: rtl gds state
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: python-test logic-test signoff

# Convert the 64-sample sine record at one corner and plot it
# signoff sim exits non-zero when a figure misses its row, and the record is still wanted
# then, so its status is ignored here. sine_record.py fails when a quarter did not run.
CORNER ?= tt
sine: rtl state python-deps
	-signoff sim signoff/ennsar3b.toml adc_sine --corner $(CORNER)
	python3 benches/sine_record.py $(BUILD)/signoff/ennsar3b.sim.adc_sine/spec/adc_sine --corner $(CORNER) --plot $(BUILD)/sine_codes.png

# Run each block's shortest bench at the crossings of the specification's ranges
# Outside CI; the figures go to $(BUILD)/crossings/spec/table.md and doc/crossings.md.
CROSSING_CORNERS := ss_cold_bcs,ff_hot_low_wcs,tt_wcs,tt_bcs
CROSSING_BENCHES := sample_delay boot_stress dac_settle cmp_delay cmp_metastable ready_delay vcm_steady
crossings: rtl state
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 4 --out $(BUILD)/crossings
	@test -f $(BUILD)/crossings/spec/table.md || (echo "the crossings made no table"; false)
	@cat $(BUILD)/crossings/spec/table.md

clean:
	rm -rf $(COSIM) $(BUILD)/logic-test
