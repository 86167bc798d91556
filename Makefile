# dogpump: make targets (see README.md)
#   make typ      the whole rail at typical: start-up from 0 V, load steps 5/50 uA, power-down
#   make corners  every bench at each corner, with the comparator's 50-sample mismatch run
#   make test     what CI runs: the measurement tests, the drawn core, both signoff runs, the pending list
#   make layout   draw the core into build/layout (make picture redraws its PNG in doc/)
#   make core     draw the core and sign it off on its own
#   make vi       open-loop output against load, transistors and model
#   make model    fit the model at each corner and print its agreement with the transistors
SHELL   := /bin/bash
CONFIG  := signoff/dogpump.toml
CORE    := signoff/pumpcore.toml
BENCHES := reg ripple rail plain bootsw boost2x nonoverlap supcmp
CORNERS := tt ss_cold ss_hot ff_hot
PYTHON  ?= python3

.PHONY: typ corners test measure-tests core vi model tools deps clean layout picture

tools:
	@test -n "$$PDK_ROOT" || { echo "dogpump: PDK_ROOT is not set (the IHP SG13G2 kit lives under it)"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "dogpump: no ihp-sg13g2 kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@test -d "$$FLOW_HOME/platforms/ihp-sg13g2" || { echo "dogpump: no OpenROAD flow with ihp-sg13g2 under FLOW_HOME=$$FLOW_HOME"; exit 1; }
	@for t in signoff ngspice iverilog vvp magic yosys openroad $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "dogpump: missing tool: $$t"; exit 1; }; done

# The controller for ngspice's d_cosim (Icarus); a build product, never committed.
build/ctrl.vvp: rtl/ctrl.sv | tools
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/ctrl.sv

# The controller in the kit's cells for the transistor benches (netlist/ctrl_cells.sp, committed),
# with the testbench run again on the mapped netlist.
.PHONY: ctrl-cells
ctrl-cells: | tools
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/spice_netlist.py build/ctrl/ctrl_cells.json netlist/ctrl_cells.sp
	SIGNOFF_DIR=build/ctrl/gates tests/run_logic.sh build/ctrl/ctrl_cells.v

# Python packages the benches and plots import, installed when missing.
deps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout
	@$(PYTHON) -c "import cocotb_tools.runner" 2>/dev/null || $(PYTHON) -m pip install --quiet "cocotb>=2.0,<3"

typ: tools deps build/ctrl.vvp layout
	signoff sim $(CONFIG) rail --corner tt
	$(PYTHON) benches/plot_rail.py build/signoff/dogpump.sim.rail/spec/rail/tt doc/rail_typ.png

corners: tools build/ctrl.vvp layout
	@set -e; for b in $(BENCHES); do for c in $(CORNERS); do \
	  signoff sim $(CONFIG) $$b --corner $$c; done; done
	signoff sim $(CONFIG) offset --corner tt --samples 50

# the project's own measurement scripts against synthetic raw files
measure-tests: deps
	$(PYTHON) -m unittest tests/test_measure.py tests/test_model.py tests/test_blocks.py

test: tools deps build/ctrl.vvp measure-tests layout
	@rc=0; signoff run $(CORE) || rc=$$?; signoff run $(CONFIG) || rc=$$?; \
	echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; exit $$rc

# the drawn core: GDS under build/layout, and the picture in doc/
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: | tools deps
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pumpcore.tcl

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/pumpcore.gds doc/pumpcore_layout.png

core: tools layout
	signoff run $(CORE)

vi: tools deps layout
	signoff sim sweeps/vi.toml vi --corner tt --out build/vi
	cp build/vi/spec/vi/tt/vi.png doc/vi.png

model: tools deps build/ctrl.vvp layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot --out build/model
	$(PYTHON) model/report.py build/model doc/model.png

clean:
	rm -rf build
