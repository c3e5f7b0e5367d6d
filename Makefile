# ------------------------------------------------------------------------------
# Makefile    netlists, tests and sign-off for torpor-clock
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS   := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLIST := $(CELLS:%=build/spice/%.spice)

.PHONY: all setup netlist gds layout layout-plots test signoff crossings flow plots cases model standby top top-relock loop-long ripple \
        standby-sweep standby-wake standby-ring cosim clean

all: netlist layout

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
# Layouts
# ------------------------------------------------------------------------------

# One Magic script a drawn cell, each writing build/gds/CELL.gds. The
# scripts add EXTBlock to the GDS with the klayout module of PYTHON_EXE.
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := $(sort $(basename $(notdir $(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))))
GDS     := $(DRAWN:%=build/gds/%.gds)
MERGED  := $(DRAWN:%=build/merged/%.spice)

gds: $(GDS)

layout: $(GDS) $(MERGED)

# A script that fails leaves no GDS, so a stale one from an earlier run must go first.
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl </dev/null
	@test -s $@ || { echo "no $@ from layout/$*.tcl"; exit 1; }

# The benches simulate each drawn cell from Magic's netlist with its parallel
# fingers merged, which holds about a third of the devices.
build/merged/%.spice: build/gds/%.gds build/spice/%.spice tools/merge_fingers.py
	@mkdir -p build/merged build/extracted
	signoff extract signoff/charge_pump.toml -D extracted= --out build/extracted/$* --to build/extracted $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# Layout pictures for the datasheet, from the kit's layer properties
LAYOUT_PNGS := $(DRAWN:%=doc/plots/%_layout.png)

layout-plots: $(LAYOUT_PNGS)

doc/plots/%_layout.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py --width 800 $< $@

# ------------------------------------------------------------------------------
# Logic and real-number model
# ------------------------------------------------------------------------------

RTL   := rtl/torpor_ctrl_pkg.sv rtl/torpor_delay_line.sv rtl/torpor_clock_gate.sv rtl/torpor_sync.sv \
         rtl/torpor_counter.sv rtl/torpor_release.sv rtl/torpor_watchdog.sv rtl/torpor_ctrl.sv
MODEL := model/torpor_model_pkg.sv model/torpor_bias_model.sv model/torpor_pfd_model.sv \
         model/torpor_pump_model.sv model/torpor_vco_model.sv model/torpor_toggle_model.sv \
         model/torpor_divider_model.sv model/torpor_core_model.sv model/torpor_reference_model.sv \
         model/torpor_system.sv
VERILATOR_FLAGS := --binary --timing -j 1 --build-jobs 1 -Wno-fatal -Wno-lint -Wno-style \
                   -CFLAGS -O1

model: build/model/torpor_model

build/model/torpor_model: $(RTL) $(MODEL) model/torpor_system_harness.svh model/torpor_model_top.sv
	@mkdir -p build/model
	verilator $(VERILATOR_FLAGS) -Imodel --Mdir build/model/obj --top-module torpor_model_top \
	    -o ../torpor_model $(RTL) $(MODEL) model/torpor_model_top.sv

# torpor_ctrl through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# torpor_ctrl's routed netlist as kit standard cells, for the IP's top level
ROUTED_V := build/flow/results/ihp-sg13g2/torpor_ctrl/base/6_final.v
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

$(ROUTED_V): $(RTL) $(wildcard flow/*)
	flow/run.sh

build/spice/torpor_ctrl_routed.spice: $(ROUTED_V) tools/routed_spice.py
	$(PYTHON) tools/routed_spice.py $(ROUTED_V) $(STDCELL_SPICE) $@

# torpor_ctrl co-simulated: the routed netlist behind scalar ports, compiled
# for Icarus on the kit's cell models, and the d_cosim subcircuit that runs it
COSIM       := build/cosim
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

$(COSIM)/torpor_ctrl_scalar.v $(COSIM)/torpor_ctrl_cosim.spice &: $(ROUTED_V) tools/cosim_ctrl.py tools/routed_spice.py
	@mkdir -p $(COSIM)
	$(PYTHON) tools/cosim_ctrl.py $(ROUTED_V) $(COSIM)/torpor_ctrl_scalar.v $(COSIM)/torpor_ctrl_cosim.spice \
	    $(COSIM)/torpor_ctrl.vvp

$(COSIM)/torpor_ctrl.vvp: $(COSIM)/torpor_ctrl_scalar.v
	iverilog -g2012 -s torpor_ctrl_scalar -o $@ $< $(CELL_MODELS)/sg13g2_udp.v $(CELL_MODELS)/sg13g2_stdcell.v \
	    2> $(COSIM)/iverilog.log || { cat $(COSIM)/iverilog.log; exit 1; }

cosim: $(COSIM)/torpor_ctrl_cosim.spice $(COSIM)/torpor_ctrl.vvp

# Band tables for the logic bench, from the vco bench at each corner
cases: netlist
	$(PYTHON) tools/band_cases.py typical slow fast

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The crossings, the standby characterisation, the top-level run and the long
# transistor loop have configurations of their own, run from their own targets
# and never by sign-off.
CONFIGS := $(filter-out %.limits.toml signoff/crossings% signoff/standby.toml signoff/top.toml signoff/loop_long.toml,$(wildcard signoff/*.toml))

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(HOME)/.xschem

test: setup
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the drawn cells' checks are
# mostly single-threaded tools. Each one's log is printed once both have ended.
signoff: setup netlist layout model cosim
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# Block benches and the loop model at the range crossings, outside CI. The
# pump's mismatch samples get a run and a table of their own. The model bench
# runs two decks at a time, so two of its runs side by side hold four cores.
CROSSINGS := slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives,slow_cold_fast_passives,fast_hot_low_slow_passives

crossings: setup netlist layout model
	@mkdir -p build/crossings
	@status=0; \
	signoff sim signoff/crossings.toml bias pfd divider vco pump --corner $(CROSSINGS) --samples 0 -j 2 \
	    --out build/crossings/blocks || status=1; \
	signoff sim signoff/crossings.toml model --corner $(CROSSINGS) -j 2 \
	    --out build/crossings/model || status=1; \
	signoff sim signoff/crossings.toml pump --corner $(CROSSINGS) --samples 20 -j 2 \
	    --out build/crossings/mismatch || status=1; \
	signoff sim signoff/crossings_pump.toml pump_alone --corner $(CROSSINGS) -j 2 \
	    --out build/crossings/pump_alone || status=1; \
	exit $$status

# The IP's top level at typical from reset to lock, the core on transistors
# and the logic co-simulated, outside CI (benches/top.py lock)
top: setup netlist layout cosim
	@mkdir -p build
	signoff sim signoff/top.toml top --corner typical -j 1 --out build/top > build/top.log 2>&1 \
	    || { cat build/top.log; exit 1; }
	cat build/top.log

# The same top level locked, 5 us in standby and woken to lock again, at
# typical and fast and 125 C, outside CI (benches/top.py relock)
top-relock: setup netlist layout cosim model
	@mkdir -p build
	signoff sim signoff/top.toml top_relock --corner typical,fast --at temp=125 -j 2 --out build/top_relock \
	    > build/top_relock.log 2>&1 || { cat build/top_relock.log; exit 1; }
	cat build/top_relock.log

# The whole transistor loop held in lock for 60 reference cycles before its
# window, at typical and slow, outside CI (benches/loop.py --long)
loop-long: setup netlist layout
	@mkdir -p build
	signoff sim signoff/loop_long.toml loop_long --corner typical,slow -j 2 --out build/loop_long \
	    > build/loop_long.log 2>&1 || { cat build/loop_long.log; exit 1; }
	cat build/loop_long.log

# The long transistor loop at typical with 5 mV at the reference rate on the
# core's supply, beside the same run on a quiet supply, outside CI
# (benches/loop.py --ripple)
ripple: setup netlist layout
	@mkdir -p build
	signoff sim signoff/loop_long.toml loop_ripple --corner typical -j 1 --out build/loop_ripple \
	    > build/loop_ripple.log 2>&1 || { cat build/loop_ripple.log; exit 1; }
	cat build/loop_ripple.log

# Datasheet plots from the last whole sign-off run
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py build/signoff/torpor_clock/spec doc/plots

# ------------------------------------------------------------------------------
# Standby characterisation, outside sign-off
# ------------------------------------------------------------------------------

# The sweep and the transistor wake take a core each and the ring restarts two, side by side.
standby: setup netlist layout model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@status=0; $(MAKE) -j 3 -k standby-sweep standby-wake standby-ring || status=1; \
	$(PYTHON) tools/standby_plot.py build/standby/sweep/spec doc/plots/relock_hold.png || status=1; \
	exit $$status

standby-sweep:
	@mkdir -p build/standby
	signoff sim signoff/standby.toml standby --corner typical,slow,fast --at temp=-40,125 -j 1 \
	    --out build/standby/sweep > build/standby/sweep.log 2>&1 || { cat build/standby/sweep.log; exit 1; }
	cat build/standby/sweep.log

standby-wake:
	@mkdir -p build/standby
	signoff sim signoff/standby.toml standby_wake --corner typical --at temp=125 -j 1 \
	    --out build/standby/wake > build/standby/wake.log 2>&1 || { cat build/standby/wake.log; exit 1; }
	cat build/standby/wake.log

# The ring's restart after the wake bench's held wake, at every corner and
# both temperature ends
standby-ring:
	@mkdir -p build/standby
	signoff sim signoff/standby.toml wake_ring --corner typical,slow,fast --at temp=-40,125 -j 2 \
	    --out build/standby/ring > build/standby/ring.log 2>&1 || { cat build/standby/ring.log; exit 1; }
	cat build/standby/ring.log

clean:
	rm -rf build
