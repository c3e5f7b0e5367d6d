# ------------------------------------------------------------------------------
# Makefile    netlists, tests and sign-off for torpor-clock
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS   := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLIST := $(CELLS:%=build/spice/%.spice)

.PHONY: all setup netlist test signoff plots clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# xschem exits 1 with no netlist where HOME has no .xschem, and runs that start
# together need the undo buffer in memory.
netlist: $(NETLIST)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/spice $*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(HOME)/.xschem

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlist
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Datasheet plots from the last whole sign-off run
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py build/signoff/torpor_clock/spec doc/plots

clean:
	rm -rf build
