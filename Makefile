BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
CELLS := boost_inv_1 boost_inv_1_r boost_lat_1 boost_lat_1_r boost_vctap_1
# The clocked masters; the V_C tap has no logic and no timing view.
MASTERS := boost_inv_1 boost_inv_1_r
JOBS ?= 2
TYPICAL_LIB := ibel_boost_typ_1p20V_25C.lib
BLOCK_NETLIST := flow/block/ring.v
BLOCK_TOP := boost_ring
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all cells block extract coupling char crosscheck views signoff benchcheck droopcheck test check study rating candidates lat-candidates route-probe clean

all: cells block extract coupling char crosscheck signoff benchcheck droopcheck

# PYTHON
# A venv over the interpreter that carries the klayout module, so that a clean
# clone with an empty HOME needs nothing else.
# The stamp, not the interpreter's link, carries the date: the interpreter
# the link points at can be older than any file here.
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# CELLS
# The steps of the main job run in the order that all gives, each on what the
# one before it built.
# Schematics, LEF, Liberty, Verilog and the generated benches are rebuilt
# under build/ and compared with the committed copies by signoff's rebuilt
# check, so a stale view fails CI.
cells: $(SETUP)
	$(PYTHON) -m ibel.schematic --out build/cells $(CELLS)
	$(PYTHON) -m ibel.layout.build --out build $(CELLS)
	$(PYTHON) -m ibel.benches --out build/benches

extract:
	$(SIGNOFF) extract signoff/boost.toml $(CELLS)

# Y against Y_N, and each foot in one master against the other, in their
# coupling to PHI and PHIB on the extracted netlists.
coupling: $(SETUP)
	$(PYTHON) -m ibel.layout.coupling

# TIMING VIEWS
# One ngspice process per master and corner on signoff's extracted netlists.
char: $(SETUP)
	$(PYTHON) -m ibel.char.characterise --jobs $(JOBS) $(MASTERS)
	$(PYTHON) -m ibel.char.liberty --out build/lib $(MASTERS)
	$(PYTHON) -m ibel.char.verilog --lib build/lib/$(TYPICAL_LIB) --out build/cells $(MASTERS)

# signoff's arcs check cannot simulate the boost edge of these cells (see
# signoff/pending), so a second simulation of the committed Liberty stands in.
crosscheck: $(SETUP)
	$(PYTHON) -m ibel.char.crosscheck --jobs $(JOBS) --cells $(MASTERS)

# Refresh the committed views from a build. The schematics go first, because
# signoff extract holds the layout to the committed schematic.
views: cells
	for cell in $(CELLS); do cp build/cells/$$cell/$$cell.spice cells/$$cell/ ; done
	$(MAKE) extract char
	mkdir -p lef lib
	for cell in $(CELLS); do cp build/lef/$$cell.lef lef/ ; done
	for cell in $(MASTERS); do cp build/cells/$$cell/$$cell.v cells/$$cell/ ; done
	cp build/lib/*.lib lib/
	cp build/benches/inv_*.sp build/benches/lat_*.sp benches/

signoff:
	$(SIGNOFF) run signoff/boost.toml

# The setup, hold and evaluate-current figures of signoff's last run against a
# second simulation.
benchcheck: $(SETUP)
	$(PYTHON) -m ibel.benchcheck

# The rail drops of signoff's last droop runs against j r P^2 / 8, and the
# draw per gate that the bench is given against the rating study's rows.
droopcheck: $(SETUP)
	$(PYTHON) -m ibel.droopcheck
	$(PYTHON) -m study.droop_inputs --check

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

check: test all

study: $(SETUP)
	$(PYTHON) -m study.logic_stage

# The rating and energy study of the inverter, AND2 and latch stacks. It takes
# hours and reuses every row already in study/rating.csv; its extracted runs
# need make cells extract first.
rating: $(SETUP)
	$(PYTHON) -m study.rating --jobs $(JOBS)

# The inverter's candidate sets at the limits' V_C, from the rating study's
# rows: evaluate current at three corners and the fast chain, and the choice.
candidates: $(SETUP)
	$(PYTHON) -m study.candidates --jobs $(JOBS)

# The same for the latch, from its rows of the rating study.
lat-candidates: $(SETUP)
	$(PYTHON) -m study.candidates --stack lat --jobs $(JOBS)

# BLOCK
# The routed block for signoff's routed check, from the committed LEF and the
# GDS that cells wrote. The netlist's clock pins are checked before OpenROAD
# reads it, and the database's again before routing.
block: $(SETUP)
	$(PYTHON) -m ibel.block.phases $(BLOCK_NETLIST) --top $(BLOCK_TOP) --lef lef/*.lef
	mkdir -p build/block
	BLOCK_NETLIST=$(BLOCK_NETLIST) BLOCK_TOP=$(BLOCK_TOP) \
	  openroad -no_init -threads 2 -exit flow/block/block.tcl > build/block/openroad.log 2>&1 \
	  || { tail -5 build/block/openroad.log; exit 1; }
	grep -E "^(phase check|block|metal3 room)" build/block/openroad.log
	klayout -zz -rd routed=build/block/6_final.def -rd top=$(BLOCK_TOP) \
	  -rd lefs="$(KIT_CELLS)/lef/sg13g2_tech.lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef $$(echo lef/*.lef)" \
	  -rd gds="$(KIT_CELLS)/gds/sg13g2_stdcell.gds $$(echo build/gds/*.gds)" \
	  -rd out=build/block/6_final.gds -r flow/block/merge.py

# Detailed routing of a few inverters in every orientation beside a kit cell,
# before the block flow exists. Not part of CI.
route-probe:
	mkdir -p build/route_probe
	openroad -no_init -threads 1 -exit flow/route_probe/probe.tcl > build/route_probe/openroad.log 2>&1 \
	  || { tail -5 build/route_probe/openroad.log; exit 1; }
	tail -1 build/route_probe/openroad.log

clean:
	rm -rf build
