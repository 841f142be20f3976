# savcyc build and checks
SHELL := /bin/bash
BUILD := build
PYTHON_EXE ?= python3

.PHONY: all rtl logic-cells test signoff convert convert-sweep power layout clean

all: rtl logic-cells layout

rtl: $(BUILD)/rtl/adc_control.vvp

$(BUILD)/rtl/adc_control.vvp: rtl/adc_control.sv rtl/adc_control_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc_control_cosim -o $@ $^

test: rtl
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/savcyc.toml
	signoff run signoff/mdac_core.toml

# one conversion run of all four channels at the typical corner, printing the codes
convert: rtl layout
	signoff sim signoff/savcyc.toml convert_4k --corner tt_1p20V_27C --samples 0
	cat $(BUILD)/signoff/savcyc.sim.convert_4k/spec/convert_4k/tt_1p20V_27C/post.log

# control logic as kit standard cells, for the power bench
logic-cells: $(BUILD)/logic/adc_control_cells.spice

$(BUILD)/logic/adc_control_cells.spice: rtl/adc_control.sv flow/synth_cells.sh
	flow/synth_cells.sh

# mdac_core drawn with the kit's PCells
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/mdac_core.py

clean:
	rm -rf $(BUILD)

# sixteen-level DC sweep at one corner, outside CI (about 70 minutes of ngspice)
CORNER ?= tt_1p20V_27C
convert-sweep: rtl layout
	signoff sim sweeps/sweeps.toml convert_4k_sweep --corner $(CORNER) --samples 0

# power of every pin over the first conversion after the wait, logic as kit cells on transistors
power: rtl logic-cells layout
	signoff sim signoff/savcyc.toml power --corner tt_1p20V_27C
