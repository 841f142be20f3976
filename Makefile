# savcyc build and checks
SHELL := /bin/bash
BUILD := build
PYTHON_EXE ?= python3

.PHONY: all rtl logic-cells test signoff convert convert-sweep power layout clean model linearity plots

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

# control logic as kit standard cells, for the power bench and the gate-level logic bench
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

# logic testbench around the model and reset test, in Icarus on the RTL and the gate netlist
LOGIC_NETLIST ?= $(BUILD)/logic/adc_control_cells.v
.PHONY: logic-bench logic-reset
logic-bench: logic-cells
	LOGIC_NETLIST=$(LOGIC_NETLIST) python3 -m measure.logic_bench

logic-reset: logic-cells
	LOGIC_NETLIST=$(LOGIC_NETLIST) python3 -m measure.logic_reset

# real-number model with adc_control in Icarus
model: $(BUILD)/model/savcyc_model_tb.vvp

$(BUILD)/model/savcyc_model_tb.vvp: model/savcyc_model.sv model/savcyc_model_tb.sv rtl/adc_control.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s savcyc_model_tb -o $@ $^

# DNL and INL from a 33,280-sample ramp through the model, fitted at one corner first, outside CI
linearity: model layout
	signoff sim signoff/savcyc.toml model --corner $(CORNER)
	python3 -m measure.model_fit --linearity $(BUILD)/signoff/savcyc.sim.model/spec/model/$(CORNER)/model_params.txt \
		--folder $(BUILD)/model/linearity_$(CORNER)

# least OTA gain at 0.3 V of output that keeps the span ends within 0.5 LSB in the model fitted at one corner,
# at both rates, outside CI
.PHONY: gain-limit
gain-limit: model layout
	signoff sim signoff/savcyc.toml model --corner $(CORNER)
	python3 -m measure.model_fit --gain-limit $(BUILD)/signoff/savcyc.sim.model/spec/model/$(CORNER)/model_params.txt \
		--folder $(BUILD)/model/gain_limit_$(CORNER)

# datasheet plots of the model (spectrum, DNL and INL), fitted at one corner, outside CI
plots: model layout
	signoff sim signoff/savcyc.toml model --corner $(CORNER)
	python3 -m measure.plot_model $(BUILD)/signoff/savcyc.sim.model/spec/model/$(CORNER)/model_params.txt \
		--title "model fitted at $(CORNER)"

# adc_control placed and routed by the stock OpenROAD flow, outside CI (about 2 minutes on 2 threads)
.PHONY: flow
flow:
	flow/run_flow.sh $(BUILD)/flow finish

# CPU ledger of the last `signoff run` of each configuration: every run's start, end and step counts
.PHONY: ledger
ledger:
	python3 -m measure.ledger $(BUILD)/signoff/savcyc/spec
	python3 -m measure.ledger $(BUILD)/signoff/mdac_core/spec
