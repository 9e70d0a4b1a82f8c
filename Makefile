CORNER ?= typ
CODE ?= 16
CONFIG = signoff/meaphase.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell $(HOST_PYTHON) scripts/cores.py)

# python environment
HOST_PYTHON ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache

# signoff runs the benches' post scripts as python3 from PATH, so the environment comes first in every recipe
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim corners mc mc-blocks dcmatch code-step nodesets test check layout rules osdi model datasheet clean venv

# the whole circuit simulates the drawn core's extracted netlist
sim: venv layout osdi
	$(PYTHON) scripts/sim.py --config $(CONFIG) --corner $(CORNER) --code $(CODE)

corners: layout
	signoff sim $(CONFIG) osc --corner typ,slow,fast,cold --at code=1,16,31 -j $(JOBS)

# mismatch on the open chain at code 16, then the pin dc at codes 1, 8 and 31
mc: layout
	signoff sim $(CONFIG) chain_ac chain_op --samples 30 -j $(JOBS)
	signoff sim $(CONFIG) chain_op --samples 30 --corner typ --at code=1,8,31 -j $(JOBS) --out build/signoff/mc_codes

# the code stepped while running, 16 to 15, 15 to 16 and 31 to 1, outside ci
code-step:
	@mkdir -p build
	@for step in 16:15 15:16 31:1; do \
	  a=$${step%:*}; b=$${step#*:}; \
	  signoff sim benches/blocks/blocks.toml osc_step --corner $(CORNER) --at codea=$$a --at codeb=$$b \
	    -j 1 --out build/code_step/$${a}_to_$$b > build/code_step_$${a}_to_$$b.log 2>&1 & \
	done; wait; grep -h "osc_step" build/code_step_*.log

# mismatch of the open chain by block at codes 15 and 16, three ngspice runs at a time, by hand only
SEEDS ?= 100
SETS ?= all ccdu core iout bias dac5
mc-blocks:
	$(PYTHON) scripts/mc_blocks.py --seeds $(SEEDS) --sets $(SETS) --jobs 3

# linear mismatch of the open chain, device by device, at typ on the schematic, by hand only; its sums are
# checked against the seeds of the signoff run in build/signoff/meaphase where it holds them (make mc or make check)
DCMATCH_CODES ?= 16 7 15 31 3
dcmatch: osdi layout
	$(PYTHON) scripts/dcmatch.py --codes $(DCMATCH_CODES) --ac-code 16 --jobs $(JOBS)

# newton's starting points for the chain benches, after a change of the circuit or the core's layout
nodesets: layout
	$(PYTHON) scripts/nodesets.py chain_op --codes 1 3 7 8 15 16 31 --jobs $(JOBS)
	$(PYTHON) scripts/nodesets.py chain_ac --codes 15 16 --jobs $(JOBS)

test: venv
	$(PYTHON) -m pytest -q tests

check: venv test layout rules osdi
	@test -n "$(CONFIGS)" || { echo "no signoff configuration"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "pending (signoff/pending):"; cat signoff/pending

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

rules:
	$(PYTHON) layout/rules.py build/layout/core.gds --cell core

osdi: build/model/meaphase.osdi

build/model/meaphase.osdi: model/meaphase.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# made once, and again when pyproject.toml changes
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@test -x $(PYTHON) || $(HOST_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "the environment needs Python 3.11 or newer as HOST_PYTHON, and $(HOST_PYTHON) is not"; exit 1; }
	test -x $(PYTHON) || $(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check --no-input -e ".[test]"
	@touch $@

# the other targets that run python or signoff
rules corners mc mc-blocks dcmatch code-step nodesets model datasheet: venv

# the model fitted from the ccdu block benches at each corner, then all 32 codes on it; signoff sim exits
# non-zero on a missed model_frequency too, so a failed fit is told by the sweep, which needs every fit
model: osdi layout
	-signoff sim $(CONFIG) model --corner typ,slow,fast,cold -j $(JOBS) --out build/model/fit
	$(PYTHON) scripts/model_sweep.py --fits build/model/fit/spec/model --osc build/signoff/meaphase/spec/osc \
	  --spiceinit build/model/fit/spice --out build/model -j $(JOBS)

datasheet:
	$(PYTHON) scripts/datasheet.py --run build/signoff/meaphase --sweep build/model/sweep.csv \
	  --out doc/datasheet.md --plots doc/datasheet

clean:
	rm -rf build
