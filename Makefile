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

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build pytest signoff pending

build: order

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: build pytest
	@status=0; $(MAKE) -s signoff || status=1; $(MAKE) -s pending; exit $$status
