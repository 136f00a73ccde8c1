# Alnorm: trimmable photodiode TIA on IHP SG13G2. Every figure comes from the sign-off command
# `signoff` (ngspice on the kit's models); this Makefile builds what the benches need and calls it.
SIGNOFF ?= signoff
CONFIG  ?= signoff/alnorm.toml
BENCH   ?= trim
CORNER  ?= tt
PYTHON  ?= python3
VVP     := build/cosim/ctrl_fuse.vvp

.PHONY: all trim sim test deps cosim model rtl-check signoff pending clean

all: cosim

# The logic's RTL with the bench-side fuse model, compiled for ngspice's d_cosim (Icarus).
cosim: $(VVP)
$(VVP): rtl/alnorm_ctrl.sv benches/cosim/ctrl_fuse.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# The main job: the whole TIA finds its own trim code at typical, then its transimpedance.
trim: cosim
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

# One bench at one corner while designing: make sim BENCH=loop CORNER=slow_cold
sim: cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The matrix's design equations: all 256 codes, range, steps and the split ratio.
model:
	$(PYTHON) model/matrix.py

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# What CI calls: unit tests of the model and the measurements, and the RTL through Icarus and Yosys.
test: deps cosim rtl-check
	$(PYTHON) -m pytest -q tests

rtl-check:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/alnorm_ctrl.vvp rtl/alnorm_ctrl.sv
	yosys -q -p "read_slang rtl/alnorm_ctrl.sv; synth -top alnorm_ctrl; check -assert"

# The whole sign-off, as CI runs it (minutes: start it in the background).
signoff: cosim
	$(SIGNOFF) run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
