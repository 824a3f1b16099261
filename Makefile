# ----------------------------------------------------------------------------
# Makefile  builds and tests the kaptrim channel
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml %.cell.toml,$(CONFIGS))

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl layout logic flow demo test pytest signoff clean
.DELETE_ON_ERROR:

all: netlists rtl layout

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends lines, so they are restored here.
# Only the top cell is kept: a child's body written into its parent would stand in for the
# child's own netlist, or for its extracted layout.
# Runs are kept one at a time because parallel xschem starts can cut a netlist short.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | build/xschem/.dir
	mkdir -p $(HOME)/.xschem
	flock build/xschem/.lock xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem/tmp.$* $< >build/xschem/$*.log 2>&1
	sed -n -e '/^\*\*\.subckt $* /,/^\*\*\.ends/p' build/xschem/tmp.$*/$*.spice \
	    | sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' >$@
	rm -rf build/xschem/tmp.$*
	grep -q '^\.subckt $* ' $@

%/.dir:
	mkdir -p $(@D) && touch $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout: build/layout/kaptrim_core.mag

# The script writes every cell's .mag and the core's .gds into the folder it runs in.
build/layout/kaptrim_core.mag: $(wildcard layout/*.tcl) | build/layout/.dir
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kaptrim_core.tcl \
	    </dev/null >kaptrim_core.log 2>&1
	test -s build/layout/kaptrim_core.gds

# ----------------------------------------------------------------------------
# Trim logic for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/kaptrim_trim.vvp

build/rtl/kaptrim_trim.vvp: rtl/kaptrim_trim.sv rtl/kaptrim_trim_cosim.sv | build/rtl/.dir
	iverilog -g2012 -o $@ -s kaptrim_trim_cosim rtl/kaptrim_trim.sv rtl/kaptrim_trim_cosim.sv

# ----------------------------------------------------------------------------
# Demo and tests
# ----------------------------------------------------------------------------

demo: all
	signoff sim signoff/kaptrim.toml channel --corner tt --at baseline=0.9p

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

test: all pytest signoff

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Trim logic testbenches and flow
# ----------------------------------------------------------------------------

build/tb/%.vvp: tb/%.sv rtl/kaptrim_trim.sv | build/tb/.dir
	iverilog -g2012 -o $@ -s $* rtl/kaptrim_trim.sv $<

logic: build/tb/kaptrim_trim_tb.vvp build/tb/kaptrim_trim_reset_tb.vvp
	vvp -n build/tb/kaptrim_trim_tb.vvp
	vvp -n build/tb/kaptrim_trim_reset_tb.vvp

flow:
	flow/run_flow.sh
