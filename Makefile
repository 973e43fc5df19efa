# ennsar3b build

BUILD := build
COSIM := $(BUILD)/cosim
COSIM_LIB := $(COSIM)/sar_ctrl.so
RTL := rtl/sar_ctrl.sv

.PHONY: all rtl logic-test python-test signoff test sine clean

all: rtl

rtl: $(COSIM_LIB)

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

logic-test:
	@tests/logic/run_tests.sh

python-test:
	python3 -m pytest -q tests

# Sign off every configuration in signoff/
signoff: rtl
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: python-test logic-test signoff

# Convert the 64-sample sine record at one corner and plot it
CORNER ?= tt
sine: rtl
	signoff sim signoff/ennsar3b.toml adc_sine --corner $(CORNER)
	python3 benches/sine_record.py $(BUILD)/signoff/ennsar3b.sim.adc_sine/spec/adc_sine --corner $(CORNER) --plot $(BUILD)/sine_codes.png

clean:
	rm -rf $(COSIM) $(BUILD)/logic-test
