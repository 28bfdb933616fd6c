# ------------------------------------------------------------------------------
# Makefile : build, demo and test targets
# ------------------------------------------------------------------------------

HOST_PYTHON ?= python3
VERILATOR   ?= verilator
IVERILOG    ?= iverilog
VVP         ?= vvp
NGSPICE     ?= ngspice
BUILD       := build

# Every target runs Python from the build's own venv, and so do the post scripts
# that signoff starts, which find python3 on this PATH.
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

DECODER_RTL := rtl/hohen_steer_decoder.sv
COSIM_RTL   := rtl/hohen_steer_cosim.sv $(DECODER_RTL)

.PHONY: all venv order cosim layout decoder-bench reset-bench flow flow-bench test demo static-patterns plots clean

all: build

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

order: $(BUILD)/order/order.hex

$(BUILD)/order/order.hex: model/order.py $(VENV)/installed
	$(PYTHON) -m model.order $(BUILD)/order

# ------------------------------------------------------------------------------
# Unit array layout
# ------------------------------------------------------------------------------

# The script needs the klayout module, which the EDA install's Python holds.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) layout/unit_array.py $(BUILD)/gds/unit_array.gds

# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

COSIM_LIBRARY := $(BUILD)/cosim/hohen_steer_cosim.so
COSIM_PORTS   := pins unit_on_7 unit_on_6 unit_on_5 unit_on_4 unit_on_3 unit_on_2 unit_on_1 unit_on_0

cosim: $(COSIM_LIBRARY)

# vlnggen names its library after a .v source only, so this build comes out as
# .so in _obj_dir and is renamed. The port list is checked because the decks
# wire d_cosim by position.
$(COSIM_LIBRARY): $(COSIM_RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && $(NGSPICE) -b vlnggen -- --top-module hohen_steer_cosim \
		$(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	ports="$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),.*/\1/p' \
		$(BUILD)/cosim/_obj_dir/inputs.h $(BUILD)/cosim/_obj_dir/outputs.h | tr '\n' ' ')"; \
	test "$$ports" = "$(COSIM_PORTS) " || { echo "d_cosim ports out of order: $$ports"; exit 1; }
	mv $(BUILD)/cosim/.so $@

DECODER_BENCH := $(BUILD)/decoder/obj/decoder_bench

decoder-bench: $(DECODER_BENCH) $(BUILD)/order/order.hex
	$(DECODER_BENCH) +table=$(BUILD)/order/order.hex

$(DECODER_BENCH): $(DECODER_RTL) tests/decoder_bench.sv
	mkdir -p $(BUILD)/decoder
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -Wall --top-module decoder_bench \
		-Mdir $(BUILD)/decoder/obj -o decoder_bench $^ > $(BUILD)/decoder/build.log 2>&1 \
		|| { cat $(BUILD)/decoder/build.log; exit 1; }

# ------------------------------------------------------------------------------
# Decoder reset test in Icarus
# ------------------------------------------------------------------------------

RESET_BENCH := $(BUILD)/reset/reset_bench.vvp

reset-bench: $(RESET_BENCH)
	$(VVP) -n $(RESET_BENCH)

$(RESET_BENCH): $(DECODER_RTL) tests/reset_bench.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^ > $(BUILD)/reset/build.log 2>&1 \
		|| { cat $(BUILD)/reset/build.log; exit 1; }

# ------------------------------------------------------------------------------
# Decoder through the OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_WORK    := $(BUILD)/flow
FLOW_ODB     := $(FLOW_WORK)/results/sky130hd/hohen_steer_decoder/base/6_final.odb
FLOW_SOURCES := $(DECODER_RTL) flow/config.mk flow/hohen_steer_decoder.sdc flow/post_cts.tcl flow/io_pins.tcl

flow: $(FLOW_ODB)

# The flow's own make must not inherit this one's flags and command-line
# variables, so it starts from a clean MAKEFLAGS.
$(FLOW_ODB): $(FLOW_SOURCES)
	test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS make -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) finish > flow.log 2>&1 \
		|| { tail -40 flow.log; exit 1; }
	test -f $@

flow-bench: $(FLOW_ODB)
	$(HOST_PYTHON) -m flow.figures $(FLOW_WORK)

# ------------------------------------------------------------------------------
# Decoder power
# ------------------------------------------------------------------------------

YOSYS    ?= yosys
STA      ?= sta

CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY_TT   := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
POWER        := $(BUILD)/power
FLOW_RESULTS ?= $(BUILD)/flow/results/sky130hd/hohen_steer_decoder/base

# routed: the flow's results with their SPEF; synthesized: a yosys stand-in
# without wires, for a look before the flow has run
POWER_SOURCE ?= routed

ifeq ($(POWER_SOURCE),routed)
POWER_NETLIST := $(FLOW_RESULTS)/6_final.v
POWER_SDC     := $(FLOW_RESULTS)/6_final.sdc
POWER_SPEF    := $(FLOW_RESULTS)/6_final.spef
else ifeq ($(POWER_SOURCE),synthesized)
POWER_NETLIST := $(POWER)/synthesized/hohen_steer_decoder.v
POWER_SDC     := power/stand_in.sdc
POWER_SPEF    := none
else
$(error POWER_SOURCE is routed or synthesized)
endif

.PHONY: power

# The netlist is simulated at gate level so that OpenSTA reads every pin's
# activity from the power bench's codes. The results are removed first, so
# that a failed step leaves none for the power bench to read.
power: $(if $(filter synthesized,$(POWER_SOURCE)),$(POWER_NETLIST),flow)
	rm -f $(POWER)/activity.vcd $(POWER)/summary.txt $(POWER)/design.json $(POWER)/outputs.json $(POWER)/annotation.txt
	mkdir -p $(POWER)
	for file in $(POWER_NETLIST) $(POWER_SDC) $(filter-out none,$(POWER_SPEF)); do \
		test -f $$file || { echo "$$file is missing"; exit 1; }; done
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o $(POWER)/activity.vvp \
		$(CELL_LIBRARY)/verilog/primitives.v $(CELL_LIBRARY)/verilog/sky130_fd_sc_hd.v \
		power/activity.sv $(POWER_NETLIST) > $(POWER)/iverilog.log 2>&1 || { cat $(POWER)/iverilog.log; exit 1; }
	$(VVP) -n $(POWER)/activity.vvp +vcd=$(POWER)/activity.vcd > $(POWER)/vvp.log 2>&1 || { cat $(POWER)/vvp.log; exit 1; }
	test -s $(POWER)/activity.vcd
	POWER_LIBERTY=$(LIBERTY_TT) POWER_NETLIST=$(POWER_NETLIST) POWER_SDC=$(POWER_SDC) POWER_SPEF=$(POWER_SPEF) \
		POWER_VCD=$(POWER)/activity.vcd POWER_SCOPE=power_activity/decoder POWER_SOURCE=$(POWER_SOURCE) \
		POWER_OUT=$(POWER) $(STA) -no_splash -exit power/decoder_power.tcl > $(POWER)/sta.log 2>&1 \
		|| { cat $(POWER)/sta.log; exit 1; }
	test -s $(POWER)/summary.txt || { cat $(POWER)/sta.log; exit 1; }

$(POWER)/synthesized/hohen_steer_decoder.v: $(DECODER_RTL) power/synth.tcl
	mkdir -p $(@D)
	POWER_LIBERTY=$(LIBERTY_TT) DECODER_RTL=$(DECODER_RTL) POWER_OUT=$(@D) \
		$(YOSYS) -q -c power/synth.tcl > $(@D)/yosys.log 2>&1 || { cat $(@D)/yosys.log; exit 1; }

# ------------------------------------------------------------------------------
# Demonstration: whole circuit at tt, pattern 0
# ------------------------------------------------------------------------------

demo: build
	signoff sim signoff/hohen_steer.toml whole --corner tt --at psel=0
	$(PYTHON) -m measure.plots $$(ls -t $$(find $(BUILD)/signoff -name whole.txt) | head -1) doc/plots/whole_tt.png \
		--title "whole circuit, tt, pattern 0: 4 start-up cycles of code 0, then 0 255 63 ... 193 255"

# ------------------------------------------------------------------------------
# Longer sweeps, outside CI
# ------------------------------------------------------------------------------

# static transfer under each of the four patterns at tt
static-patterns: build
	signoff sim signoff/hohen_steer.toml static --corner tt --at psel=0,1,2,3

# datasheet runs and plots, each bench in a run folder of its own; the PNGs
# in doc/plots are drawn again from these folders by python3 -m measure.datasheet_plots
PLOT_RUNS := $(BUILD)/signoff

plots: build
	signoff sim signoff/hohen_steer.toml static --corner tt --at psel=0,1,2,3 -j 2 --out $(PLOT_RUNS)/plots_static
	signoff sim signoff/hohen_steer.toml settling --corner ss --out $(PLOT_RUNS)/plots_settling
	signoff sim signoff/hohen_steer.toml psrr --corner tt,ss,ff -j 2 --out $(PLOT_RUNS)/plots_psrr
	signoff sim signoff/hohen_steer.toml gate_low --corner tt,ss,ff -j 2 --out $(PLOT_RUNS)/plots_gate_low
	signoff sim signoff/hohen_steer.toml model --corner tt --samples 2 -j 2 --out $(PLOT_RUNS)/plots_model
	$(PYTHON) -m measure.datasheet_plots

# short benches at the crossings of the specification's ranges, with corners
# of their own; CI runs only the configurations in signoff/
.PHONY: crossings
crossings: build
	signoff run crossings/hohen_steer_crossings.toml -j 2

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# A whole-circuit run holds about 6.3 GB with the decoder's buf_4 output cells,
# so three at a time fit in 24 GB; four were stopped by the kernel's OOM killer.
SIGNOFF_JOBS ?= 3

.PHONY: build pytest signoff pending

build: venv order cosim layout flow power

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS) || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: build pytest
	@status=0; $(MAKE) -s signoff || status=1; $(MAKE) -s pending; exit $$status
