# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off of turnaround_monitor_adc
# ---------------------------------------------------------------------------
SIGNOFF  ?= signoff
CONFIG   := signoff/adc.toml
VIN      ?= 0.2
CORNER   ?= typical
BUILD    := build

.PHONY: all rtl setup test convert signoff clean

all: rtl

# Python packages of the measurements and tests
setup: $(BUILD)/python.stamp

$(BUILD)/python.stamp:
	mkdir -p $(BUILD)
	python3 -m pip install --quiet --root-user-action=ignore pytest scipy matplotlib
	touch $@

# logic for d_cosim
rtl: $(BUILD)/adc_logic.vvp

$(BUILD)/adc_logic.vvp: rtl/adc_logic.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

test: rtl setup
	python3 -m pytest -q tests

# one 16-period conversion of a DC input on transistors
convert: rtl setup
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER) --at vin=$(VIN)

signoff: rtl setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
