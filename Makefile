# Power-on reset macro

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= power_up
C ?= tt

.PHONY: all power_up test unit signoff bench

# Run the power-up bench at the typical corner
all: power_up

power_up:
	signoff sim signoff/por.toml power_up --corner tt

# Run the unit tests, the whole sign-off and print what is still open
test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Run one bench at one corner, for example make bench B=ramp_1vns C=ff_hot
bench:
	signoff sim signoff/por.toml $(B) --corner $(C)
