# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off of turnaround_monitor_adc
# ---------------------------------------------------------------------------
SIGNOFF  ?= signoff
CONFIG   := signoff/adc.toml
VIN      ?= 0.2
VICM     ?= 0.55
CORNER   ?= typical
BUILD    := build

.PHONY: all rtl model setup test convert signoff layout flow crossings clean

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

# real-number model in Verilator
model:
	model/build.sh $(BUILD)/model

test: rtl setup
	python3 -m pytest -q tests

# one 16-period conversion of a DC input on transistors
convert: rtl setup
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER) --at vin=$(VIN) --at vicm=$(VICM)

signoff: rtl setup
	$(SIGNOFF) run $(CONFIG)

# drawn first integrator, and its LVS schematic without the estimated wire loads
INT1_CELLS := cells/int1.spice cells/ota1.spice cells/cmfb_sc.spice cells/tg.spice cells/bootsw.spice

layout: $(BUILD)/layout/int1.gds $(BUILD)/layout/int1_lvs.spice

$(BUILD)/layout/int1.gds: layout/int1.py
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-python3} layout/int1.py $@

$(BUILD)/layout/int1_lvs.spice: $(INT1_CELLS)
	mkdir -p $(BUILD)/layout
	grep -hiv cparasitic $(INT1_CELLS) > $@

# OpenROAD flow of the logic, with its slack and routing figures
flow:
	flow/run.sh

# block benches at the crossings of the ranges, outside CI
crossings: rtl setup
	crossings/run.sh

clean:
	rm -rf $(BUILD)
