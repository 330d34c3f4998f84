# Readout channel: simulation, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHAIN_RUN := build/signoff/channel.sim.chain/spec/chain/tt

.PHONY: all channel decks test check crossings layout model netlist datasheet
all: channel

# whole channel at tt: trigger times, held values and a plot
channel: decks netlist
	$(SIGNOFF) sim signoff/channel.toml chain --corner tt
	SIGNOFF_DIR=$(CHAIN_RUN) SIGNOFF_VDD=1.8 $(PYTHON) -m meas.chain
	$(PYTHON) -m meas.plot $(CHAIN_RUN)/chain.dat doc/channel_tt.png \
	  "chain bench, tt (1.8 V, 27 C), drawn core extracted"

# outside CI: each block's shortest bench and the chain at the crossing corners
CROSSINGS := ss_cold_rclow,ss_hot_rclow,ff_hot_lowv,ff_hot_lowv_rclow,ff_cold_rchigh,tt_rchigh,tt_rclow
crossings: decks layout netlist
	$(SIGNOFF) sim benches/crossings.toml startup stab_pre stab_fast stab_slow stab_buf \
	  trigger fast_tp chain --corner $(CROSSINGS) -j 8 --out build/crossings

# generated benches
decks: benches/chain.sp benches/gain_ratio.sp
benches/chain.sp: meas/chain_plan.py
	$(PYTHON) -m meas.chain_plan
benches/gain_ratio.sp: meas/gain_plan.py
	$(PYTHON) -m meas.gain_plan

test:
	$(PYTHON) -m pytest -q tests

# the decks are committed: tests compare them with their plans before anything regenerates them;
# the model and the gate netlist are built first, since tests run them
check: model netlist test layout
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "== signoff/pending =="
	@cat signoff/pending

# drawn core: build/gds/preamp.gds, fshaper.gds and comp.gds, and a picture of the three;
# then every diffusion and tap under nsdm or psdm, which the DRC decks signoff runs don't report
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds doc/core.png
	$(LAYOUT_PYTHON) layout/implants.py build/gds/preamp.gds build/gds/fshaper.gds build/gds/comp.gds

# Verilog-A model, compiled for ngspice's OSDI
OPENVAF ?= openvaf
model: build/model/roc_channel.osdi
build/model/roc_channel.osdi: model/roc_channel.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# chctl's gate netlist, the kit's cells at transistor level, for the chain
netlist: build/chctl/chctl.spice
build/chctl/chctl.spice: rtl/chctl.sv rtl/netlist.sh
	sh rtl/netlist.sh $@

# outside CI: the datasheet's figures and table from the last
# `signoff run signoff/channel.toml`; RUN names that run in the table
RUN ?= the last sign-off run
datasheet:
	$(PYTHON) -m meas.figures build/signoff/channel doc/fig
	$(PYTHON) -m meas.results_table build/signoff/channel/spec/values.csv doc/results.rst "$(RUN)"
