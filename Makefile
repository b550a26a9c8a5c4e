# ------------------------------------------------------------------------------
# Makefile : netlists, cosimulation library, benches and sign-off
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
HD_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     = bias_vt opamp_fd refnet_drivers refnet_core sampler comparator
NETLISTS  = $(CELLS:%=build/xschem/%.spice)
CORNER   ?= tt
PYTHON   ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists schematics cosim gates layout signoff test clean logic-bench logic-reset flow convert-mismatch \
        plots kickback idle crossings

all: netlists cosim gates layout

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------

schematics: cells/switch_cells.py cells/comparator_sch.py cells/opamp_fd_sch.py
	$(PYTHON) cells/switch_cells.py
	$(PYTHON) cells/comparator_sch.py
	$(PYTHON) cells/opamp_fd_sch.py

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# ------------------------------------------------------------------------------
# Layout: the drawn reference network core and op-amp
# ------------------------------------------------------------------------------

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/refnet_core.gds build/opamp_layout/opamp_fd.gds

# Magic exits 0 whatever its script did, so the log is checked as well
build/layout/refnet_core.gds: layout/refnet_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/refnet_core.tcl > refnet_core.log 2>&1
	@grep -q "Total DRC errors found: 0" build/layout/refnet_core.log || { tail -20 build/layout/refnet_core.log; exit 1; }
	@test -s $@

# The op-amp's sizes and nets come from its netlist
build/opamp_layout/opamp_fd.gds: layout/opamp_fd.tcl build/xschem/opamp_fd.spice
	@rm -rf build/opamp_layout && mkdir -p build/opamp_layout
	cd build/opamp_layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/opamp_fd.tcl > opamp_fd.log 2>&1
	@grep -q "Total DRC errors found: 0" build/opamp_layout/opamp_fd.log || { tail -20 build/opamp_layout/opamp_fd.log; exit 1; }
	@test -s $@

layout-plot: build/layout/refnet_core.gds build/opamp_layout/opamp_fd.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/refnet_core.gds doc/plots/refnet_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/opamp_layout/opamp_fd.gds doc/plots/opamp_fd_layout.png

# ------------------------------------------------------------------------------
# Logic: Verilator library for d_cosim and the gate-level netlist
# ------------------------------------------------------------------------------

cosim: build/cosim/sporit_cosim.so

build/cosim/sporit_cosim.so: rtl/sporit_ctrl.sv rtl/sporit_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sporit_cosim \
	    ../../rtl/sporit_ctrl.sv ../../rtl/sporit_cosim.sv > vlnggen.log 2>&1
	@# vlnggen names its library after the first .v file, and there is none
	mv build/cosim/.so $@

gates: build/ctrl/sporit_ctrl_gates.spice

build/ctrl/sporit_ctrl_gates.spice: rtl/sporit_ctrl.sv tools/synth_ctrl.ys tools/gates_to_spice.py
	@mkdir -p build/ctrl
	cp $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/ctrl/hd_tt.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log tools/synth_ctrl.ys
	$(PYTHON) tools/gates_to_spice.py build/ctrl/sporit_ctrl.json $(HD_LIB)/spice/sky130_fd_sc_hd.spice $@

logic-bench:
	bash logic/icarus.sh tests/cases/logic_bench.sv logic/converter_model.sv

logic-reset:
	bash logic/icarus.sh tests/cases/logic_reset.sv

flow:
	bash logic/flow.sh

# ------------------------------------------------------------------------------
# Benches and sign-off
# ------------------------------------------------------------------------------

bench-%: all
	signoff sim signoff/sporit.toml $* --corner $(CORNER)

signoff: all
	signoff run signoff/sporit.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Convert at code 512 over eight mismatch draws at tt, with the integrator's
# offset inside the comparator's auto-zero loop
convert-mismatch: all
	signoff sim signoff/sporit.toml convert --corner tt --samples 8 --at input_code=512

# Datasheet curves in doc/plots, from the schematic benches at tt
plots: all
	$(PYTHON) tools/datasheet_plots.py 700

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ------------------------------------------------------------------------------

# Residue and Cf charge around the strobe of s1, code 700 at tt
kickback: all
	$(PYTHON) tools/kickback_plot.py 700 1

# One conversion after 1 ms of tracking at ff_hot, about 15 minutes
idle: all
	signoff sim signoff/extra/long.toml convert_idle --corner ff_hot --at input_code=700

# Each block's shortest bench at the crossings, into doc/crossings.md
crossings: all
	$(PYTHON) tools/crossings.py 4
