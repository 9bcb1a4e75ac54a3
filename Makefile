# lacspin build and runs
LEAVES  := inv_hv bias spin stage1 stage2 rrl_sense rrl_int
NETLIST := $(LEAVES:%=build/netlist/%.spice)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON  ?= python3
PYTHON_EXE ?= python3
CORNER  ?= tt

.PHONY: all setup netlists seq layout layout-png channel leaf sense-error plots test clean preset-charge restart-enable crossings \
        seq-bench seq-reset seq-flow

all: netlists seq layout

# tools and Python packages
setup:
	bash scripts/setup.sh

# schematics to SPICE
netlists: $(NETLIST)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# sequencer for d_cosim
seq: build/rtl/lacspin_seq_cosim.vvp

build/rtl/lacspin_seq_cosim.vvp: rtl/lacspin_seq.sv rtl/lacspin_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/lacspin_seq_cosim.sv rtl/lacspin_seq.sv

# stage1 drawn by the kit's Magic generators, GDS in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/stage1.gds build/extracted/stage1_merged.spice

build/layout/stage1.gds: layout/stage1.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage1.tcl >build/layout.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's extraction with the parallel fingers of each transistor merged, for the simulations
build/extracted/stage1_merged.spice: build/layout/stage1.gds build/netlist/stage1.spice
	signoff extract -D merged_stage1= signoff/stage1.toml stage1 >build/layout_extract.log 2>&1
	$(PYTHON) layout/merge_fingers.py build/extracted/stage1.spice $@

layout-png: build/layout/stage1.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/plots/stage1_layout.png 1000

# whole channel at one corner, loop on and off, through the sign-off's own bench and header
channel: all
	signoff sim signoff/lacspin.toml channel --corner $(CORNER) --samples 0 --out build/channel/$(CORNER)

# leaf benches that no locked row judges: sense transconductor, and the feedback transconductors inside stage1, at tt
leaf: all
	signoff sim signoff/lacspin.toml sense_leaf --corner tt
	signoff sim signoff/lacspin.toml gm_leaf --corner tt

# error current after the sense chopper over 30 mismatch seeds, typical and slow-hot:
# DC with each chopper state held (sense_error), then with the choppers running (sense_chop)
SENSE_SAMPLES ?= 30
sense-error: all
	@for bench in sense_error sense_chop; do \
	  prefix=$$( [ $$bench = sense_chop ] && echo chop_ ); \
	  for corner in tt ss_hot; do \
	    signoff sim signoff/lacspin.toml $$bench --corner $$corner --samples $(SENSE_SAMPLES) -j 2 \
	      --out build/$$bench/$$corner || exit 1; \
	    $(PYTHON) scripts/sense_error.py build/$$bench/$$corner --corner $$corner \
	      --samples $(SENSE_SAMPLES) --prefix "$$prefix" || exit 1; \
	  done; \
	done

# datasheet plots from a channel run folder (default: the last make channel at tt)
RUN ?= build/channel/tt/spec/channel/tt
plots:
	$(PYTHON) scripts/plots.py $(RUN)

# unit tests, the leaf benches, stage1's layout checks, then the whole sign-off
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) leaf
	signoff run signoff/stage1.toml
	signoff run signoff/lacspin.toml

clean:
	rm -rf build

# loop-on run from the charge of a long-disabled loop, at tt; too long for CI
preset-charge: all
	$(PYTHON) scripts/channel.py --mode preset --corner $(CORNER) --minutes 60

# each block's shortest benches at the corner crossings, one at a time; writes doc/crossings.md
crossings: all
	$(PYTHON) scripts/crossings.py

# the loop enabled 500 us after a loop-off start, through the sequencer's settle restart, at tt
restart-enable: all
	$(PYTHON) scripts/channel.py --mode restart --corner $(CORNER) --minutes 60

# sequencer in Icarus: the self-checking bench against its reference model, and the reset test
seq-bench:
	$(PYTHON) benches/seq/run.py seq_bench

seq-reset:
	$(PYTHON) benches/seq/run.py seq_reset

# sequencer through the kit's stock OpenROAD flow, in build/seq_flow
seq-flow:
	$(PYTHON) flow/seq/seq_flow.py

# the real-number model's parameters from block decks, its tone gain and its noise at 1 kHz, at one corner
.PHONY: model model-spectrum residual-seeds
model: all
	signoff sim signoff/lacspin.toml model --corner $(CORNER) --samples 0

# records too long for CI, each written into doc/model_records.md: the model's output spectrum with
# noise, loop on and off, and the residual ripple over mismatch samples, both at tt
model-spectrum: all
	$(PYTHON) scripts/model_records.py spectrum

RESIDUAL_SAMPLES ?= 100
residual-seeds: all
	$(PYTHON) scripts/model_records.py seeds --samples $(RESIDUAL_SAMPLES)
