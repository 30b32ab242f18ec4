# ==============================================================================
# Makefile  Frowake build targets
# ==============================================================================

IVERILOG ?= iverilog
BUILD    := build

RTL      := rtl/frowake_cosim.sv rtl/frowake_ctrl.sv

.PHONY: all check rx20 rxsearch logic clean

all: $(BUILD)/frowake_cosim.vvp $(BUILD)/frowake_cosim $(BUILD)/frowake_cosim.inc

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

# Only the wrapper may be a root module, because ivlng attaches d_cosim to the
# first root it finds.
$(BUILD)/frowake_cosim.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s frowake_cosim -o $@ $(RTL)

# The benches name the image without its extension
$(BUILD)/frowake_cosim: $(BUILD)/frowake_cosim.vvp
	ln -sf frowake_cosim.vvp $@

# For hand runs, because ngspice expands $ROOT in .include but not in sim_args.
# ngspice lowercases the model card, so the image path must have no capitals
$(BUILD)/frowake_cosim.inc: $(BUILD)/frowake_cosim.vvp
	@if echo '$(CURDIR)' | grep -q '[A-Z]'; then \
	  echo "ngspice would lowercase $(CURDIR)"; exit 1; fi
	printf '%s\n' '* d_cosim model of frowake_ctrl' \
	  '.model frowake_ctrl d_cosim simulation="ivlng"' \
	  '+ sim_args=["$(CURDIR)/$<"] delay=10p' > $@

logic:
	python3 -m pytest -q tests/test_logic.py

# ------------------------------------------------------------------------------
# Main job: the 20 mV receiver run at the typical corner
# ------------------------------------------------------------------------------

RX20_RUN := $(BUILD)/signoff/frowake.sim.rx20/spec/rx20/tt

rx20: all
	signoff sim signoff/frowake.toml rx20 --corner tt
	@grep -h "decoded bits" $(RX20_RUN)/post.log

# The 20 mV pattern after a 300 mV carrier throughout the offset search. Each
# corner takes more than 47 minutes of CPU, so the run stays out of CI.
rxsearch: all
	for corner in tt slow fast; do \
	  signoff sim signoff/frowake.toml rxsearch --corner $$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all
	@for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "make: open items in signoff/pending"
	@cat signoff/pending
	python3 -m pytest -q tests

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/frowake_cosim.vvp $(BUILD)/frowake_cosim $(BUILD)/frowake_cosim.inc
