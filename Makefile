# savcyc build and checks
SHELL := /bin/bash
BUILD := build

.PHONY: all rtl logic-cells test signoff convert convert-sweep power clean

all: rtl logic-cells

rtl: $(BUILD)/rtl/adc_control.vvp

$(BUILD)/rtl/adc_control.vvp: rtl/adc_control.sv rtl/adc_control_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc_control_cosim -o $@ $^

test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run signoff/savcyc.toml

# one conversion run of all four channels at the typical corner, printing the codes
convert: rtl
	signoff sim signoff/savcyc.toml convert_4k --corner tt_1p20V_27C --samples 0
	cat $(BUILD)/signoff/savcyc.sim.convert_4k/spec/convert_4k/tt_1p20V_27C/post.log

# control logic as kit standard cells, for the power bench
logic-cells: $(BUILD)/logic/adc_control_cells.spice

$(BUILD)/logic/adc_control_cells.spice: rtl/adc_control.sv flow/synth_cells.sh
	flow/synth_cells.sh

clean:
	rm -rf $(BUILD)

# sixteen-level DC sweep at one corner, outside CI (about 70 minutes of ngspice)
CORNER ?= tt_1p20V_27C
convert-sweep: rtl
	signoff sim sweeps/sweeps.toml convert_4k_sweep --corner $(CORNER) --samples 0

# power of every pin over two conversions, logic as kit cells on transistors (one to two hours of ngspice)
power: rtl logic-cells
	signoff sim sweeps/sweeps.toml power --corner tt_1p20V_27C
