# ------------------------------------------------------------------------------
# Makefile : build, demo and test targets
# ------------------------------------------------------------------------------

HOST_PYTHON ?= python3
VERILATOR   ?= verilator
NGSPICE     ?= ngspice
BUILD       := build

# Every target runs Python from the build's own venv, and so do the post scripts
# that signoff starts, which find python3 on this PATH.
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

DECODER_RTL := rtl/hohen_steer_decoder.sv
COSIM_RTL   := rtl/hohen_steer_cosim.sv $(DECODER_RTL)

.PHONY: all venv order cosim layout decoder-bench test demo static-patterns clean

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

# A whole-circuit run holds about 5.3 GB, so four at a time fit in 24 GB.
SIGNOFF_JOBS ?= 4

.PHONY: build pytest signoff pending

build: venv order cosim layout

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS) || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: build pytest
	@status=0; $(MAKE) -s signoff || status=1; $(MAKE) -s pending; exit $$status
