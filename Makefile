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
# Tests and sign-off
# -----------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff pending

check: netlist
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending
