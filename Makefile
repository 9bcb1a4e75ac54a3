# lacspin build and runs
LEAVES  := inv_hv bias spin stage1 stage2 rrl_sense rrl_int rrl_gm
NETLIST := $(LEAVES:%=build/netlist/%.spice)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all setup netlists seq channel leaf plots test clean

all: netlists seq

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

# whole channel at one corner, loop on and off
channel: all
	$(PYTHON) scripts/channel.py --corner $(CORNER)

# leaf benches that no locked row judges: sense and feedback transconductors at tt
leaf: all
	signoff sim signoff/lacspin.toml sense_leaf --corner tt
	signoff sim signoff/lacspin.toml gm_leaf --corner tt

# datasheet plots from a channel run folder (default: the last make channel)
RUN ?= build/channel/tt
plots:
	$(PYTHON) scripts/plots.py $(RUN)

# unit tests, the leaf benches, then the whole sign-off
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) leaf
	signoff run signoff/lacspin.toml

clean:
	rm -rf build
