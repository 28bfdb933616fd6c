# ------------------------------------------------------------------------------
# Makefile : build, demo and test targets
# ------------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build

.PHONY: all order test demo clean

all: order

# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

order: $(BUILD)/order/order.hex

$(BUILD)/order/order.hex: model/order.py
	$(PYTHON) -m model.order $(BUILD)/order

clean:
	rm -rf $(BUILD)
