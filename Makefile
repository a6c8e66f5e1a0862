# ----------------------------------------------------------------------------
# Makefile  RFD2 divider: simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
# the Python with the klayout module, for the layout script
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
JOBS    ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

FIN ?= 40e9
PIN ?= -10

.PHONY: all sim test check pending signoff lock-copy clean layout layout-png netcaps

all: sim

# ----------------------------------------------------------------------------
# The drawn core
# ----------------------------------------------------------------------------
GDS := build/gds/rfd_core.gds

layout: $(GDS)

$(GDS): layout/rfd_core.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE (Python with klayout) is not set" >&2; exit 1; }
	@mkdir -p $(dir $@)
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) layout/rfd_core.py $@

# net totals, partner balance and qb couplings of the extracted core
netcaps: $(GDS)
	$(SIGNOFF) extract signoff/core.toml rfd_core --out build/netcaps --to build/netcaps
	$(PYTHON) layout/netcaps.py build/netcaps/rfd_core.spice

# the committed picture of the drawn core
layout-png: $(GDS)
	$(KLAYOUT_PYTHON) plots/layout_png.py $(GDS) doc/rfd_core_layout.png --width 400

# ----------------------------------------------------------------------------
# The divider at typical
# ----------------------------------------------------------------------------
sim: $(GDS)
	$(SIGNOFF) sim signoff/divider.toml lock --corner tt --at fin=$(FIN) --at pin=$(PIN) --samples 0 -j 1

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: $(GDS)
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS); \
	done

check: test pending signoff

lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

# ----------------------------------------------------------------------------
# Margins and crossings, outside CI
# ----------------------------------------------------------------------------
.PHONY: margins crossings offsets model-tb model-speed model-startup plots return-loss-png

margins: $(GDS)
	$(PYTHON) searches/margins.py $(if $(CORNER),--corner $(CORNER))

crossings: $(GDS)
	$(PYTHON) searches/crossings.py $(if $(CORNER),--corner $(CORNER))

# static offsets and each device group's share, 100 samples a slow corner,
# then their spread over the samples
offsets: $(GDS)
	$(SIGNOFF) sim benches/offset.toml offset --corner slow_hot,slow_cold -j $(JOBS) --out build/offsets
	$(PYTHON) searches/spread.py build/offsets/spec/values.csv qb_offset qb_servo_offset \
	  qb_follower_share ld_offset lb_offset

# datasheet curves; the transistor points come from make margins
plots: $(GDS) layout-png
	$(PYTHON) plots/plots.py

# input return loss at every corner and its datasheet curve
return-loss-png: $(GDS)
	$(SIGNOFF) sim signoff/divider.toml return_loss --corner tt,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/return_loss
	$(PYTHON) plots/return_loss_png.py build/return_loss

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp

model-tb: CORNER       ?= tt
model-tb: MODEL_DIR    ?= build/model/$(CORNER)
model-tb: GRID         ?= $(MODEL_DIR)/grid.txt
model-tb: MODEL_TB_DIR ?= build/model-tb/$(CORNER)

model-tb:
	@test -f $(MODEL_DIR)/rfd_div2_params.svh || { echo "missing $(MODEL_DIR)/rfd_div2_params.svh" >&2; exit 1; }
	@test -f $(GRID) || { echo "missing $(GRID)" >&2; exit 1; }
	@mkdir -p $(MODEL_TB_DIR)
	$(IVERILOG) -g2012 -Wall -I $(MODEL_DIR) -o $(MODEL_TB_DIR)/tb_rfd_div2.vvp \
	  model/rfd_div2.sv model/tb_rfd_div2.sv
	$(VVP) -n $(MODEL_TB_DIR)/tb_rfd_div2.vvp +grid=$(GRID)

# CPU time per input edge of the model and of a toggle flip-flop, outside CI
model-speed: SPEED_PARAMS ?= tests/cases
model-speed:
	$(PYTHON) model/model_speed.py --params $(SPEED_PARAMS)

# record of the transistors' start-up cycles and delay at every corner
# (model/rfd_startup.txt), outside CI; the model testbench measures its own
model-startup: $(GDS)
	$(PYTHON) model/startup_table.py $(if $(STARTUP_JOBS),-j $(STARTUP_JOBS))

clean:
	rm -rf build
