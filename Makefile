# =============================================================================
# Makefile                 Alrix build, benches and sign-off
# =============================================================================

CORNER  ?= tt
PYTHON  ?= python3
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all netlist clean

all: netlist

# -----------------------------------------------------------------------------
# Leaf netlists
# -----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends lines, so they are restored here.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\.end$$//' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Control logic
# -----------------------------------------------------------------------------

RTL       := $(sort $(wildcard rtl/*.sv))
COSIM_LIB := build/cosim/alrix_ctrl_cosim.so

.PHONY: cosim rtl-check logic-tb

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v argument. With .sv sources only
# it writes .so and _obj_dir in the current folder, so the library is renamed.
# It also exits 0 when Verilator fails, so the result is tested explicitly.
$(COSIM_LIB): $(RTL)
	@mkdir -p build/cosim
	rm -rf build/cosim/_obj_dir build/cosim/.so $@
	cd build/cosim && ngspice vlnggen -- -j 1 --top-module alrix_ctrl_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# The wrapper is a top-level module too, so synthesis names its own top.
rtl-check: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/ctrl.vvp $(RTL)
	yosys -q -l build/rtl/synth.log -p "read_slang --top alrix_ctrl $(RTL); synth -top alrix_ctrl"

logic-tb: $(RTL) tb/alrix_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/tb.vvp $(RTL) tb/alrix_ctrl_tb.sv
	vvp -n build/rtl/tb.vvp | tee build/rtl/tb.log
	@grep -q '^PASS' build/rtl/tb.log

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff pending

check: netlist cosim rtl-check logic-tb
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending
