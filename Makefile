# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off of turnaround_monitor_adc
# ---------------------------------------------------------------------------
SIGNOFF  ?= signoff
CONFIG   := signoff/adc.toml
VIN      ?= 0.2
CORNER   ?= typical
BUILD    := build

.PHONY: all rtl test convert signoff clean

all: rtl

# logic for d_cosim
rtl: $(BUILD)/adc_logic.vvp

$(BUILD)/adc_logic.vvp: rtl/adc_logic.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

test: rtl
	python3 -m pytest -q tests

# one 16-period conversion of a DC input on transistors
convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER) --at vin=$(VIN)

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
