BATCH ?= core
CORNER ?= typ
VENV = .venv
PYTHON = $(VENV)/bin/python
TIMES = build/times.txt
TIMED = /usr/bin/time -q -a -o $(TIMES) -f

.PHONY: venv test pytest cells check char char-plain between corners block route sweep ring rings kitref itera \
	pytest-itera ripple signoff views example bench benches report clean

# PYTHON ENVIRONMENT
# The stamp is newer than requirements.txt once the venv holds what it lists.
venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS AND SIGN-OFF
# core, then kitref, then itera, whose energy bench reads the kit cells that kitref extracts
test: venv
	@mkdir -p build && rm -f $(TIMES)
	$(MAKE) cells char block pytest signoff kitref itera; status=$$?; $(MAKE) --no-print-directory report; \
	  exit $$status

# Tests marked itera read what the itera step builds, so they run in a pass of their own after it
pytest: venv
	@mkdir -p build
	$(TIMED) "pytest                 wall %e s  cpu %U+%S s" $(PYTHON) -m pytest -q -m "not itera"

pytest-itera: venv
	@mkdir -p build
	$(TIMED) "pytest itera           wall %e s  cpu %U+%S s" $(PYTHON) -m pytest -q -m itera

cells: venv
	@mkdir -p build
	$(TIMED) "cells $(BATCH)             wall %e s  cpu %U+%S s" $(PYTHON) -m itera cells --batch $(BATCH)

check: cells
	$(PYTHON) -m itera check --batch $(BATCH)

# CHARACTERISATION
# Each run appends its jobs' wall and CPU time to build/times.txt.
char: cells
	$(PYTHON) -m itera char --corner typ --config $(BATCH)
	$(PYTHON) -m itera char --corner slow --config $(BATCH)

# Without the levers into build/plain, then every entry against the run with them. Each new cell runs it once,
# outside CI (doc/characterisation.md, Levers).
char-plain: char
	$(PYTHON) -m itera char --corner typ --config $(BATCH) --plain
	$(PYTHON) -m itera char --corner slow --config $(BATCH) --plain
	$(PYTHON) -m itera.char.compare --config $(BATCH) --corner typ
	$(PYTHON) -m itera.char.compare --config $(BATCH) --corner slow

# Every Liberty table of the core, logic and arith cells at the middle of every index cell, simulated on the extracted
# cells at typ and slow, into build/between/full (doc/characterisation.md, Between grid points). The tests take a
# sample of the same points; this runs outside CI, after make itera.
between: venv
	for config in core logic arith; do for corner in typ slow; do \
	  $(PYTHON) -m itera.char.between --config $$config --corner $$corner --full || exit 1; done; done

# Every corner file, the study corners too; CI runs only typ and slow. The energy bench runs here outside
# signoff, with its own header, on the kit cells that signoff extracts for kitref.
corners: cells
	signoff extract signoff/kitref.toml sg13g2_buf_1 sg13g2_inv_1 sg13g2_xor2_1 sg13g2_mux2_1
	for corner in $(basename $(notdir $(wildcard corners/*.toml))); do \
	  $(PYTHON) -m itera char --corner $$corner --config $(BATCH) || exit 1; \
	  mkdir -p build/energy/$$corner; \
	  $(PYTHON) -m itera.bench.energy --corner $$corner > build/energy/$$corner/figures.txt || exit 1; \
	  cat build/energy/$$corner/figures.txt; \
	  $(PYTHON) -m itera.bench.ripple --corner $$corner || exit 1; \
	done

# The carry ripple of eight extracted stages of each adder style, for the study
ripple: venv
	$(PYTHON) -m itera.bench.ripple --corner typ
	$(PYTHON) -m itera.bench.ripple --corner slow

# ROUTED BLOCKS
# make block builds the library views first. make route places and routes from what build/ holds now,
# and removes the previous results before OpenROAD starts, so a failed run leaves nothing to judge.
# BLOCK_NAME picks the block: core (the core cells) or itera (every row cell of the library).
KIT_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_MAP = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
BLOCK_NAME ?= core
BLOCK = build/block/$(BLOCK_NAME)
BLOCK_TOP = $(BLOCK_NAME)_block
ifeq ($(BLOCK_NAME),itera)
BLOCK_LEFS = build/lef/itera.lef
BLOCK_LIB = build/lib/itera_core_typ_1p20V_25C.lib build/lib/itera_logic_typ_1p20V_25C.lib
BLOCK_CELLS = build/itera.gds
BLOCK_UTILIZATION = 85
else
BLOCK_LEFS = build/lef/itera_core.lef
BLOCK_LIB = build/lib/itera_core_typ_1p20V_25C.lib
BLOCK_CELLS = build/core.gds
BLOCK_UTILIZATION = 90
endif

block: cells char
	$(MAKE) --no-print-directory route

route: venv
	@test -f flow/$(BLOCK_NAME)/$(BLOCK_TOP).v || { echo "make route: no block '$(BLOCK_NAME)': flow/$(BLOCK_NAME)/$(BLOCK_TOP).v is missing"; exit 2; }
	@for file in $(BLOCK_LEFS) $(BLOCK_LIB) $(BLOCK_CELLS); do test -f $$file || \
	  { echo "make route: $$file is missing; make block builds and characterises the cells first"; exit 2; }; done
	@mkdir -p $(BLOCK)
	rm -f $(BLOCK)/$(BLOCK_TOP).odb $(BLOCK)/$(BLOCK_TOP).def $(BLOCK)/$(BLOCK_TOP).gds $(BLOCK)/route_drc.rpt
	TECH_LEF=$(KIT_LEF) LEFS="$(BLOCK_LEFS)" LIBERTY="$(BLOCK_LIB)" NETLIST=flow/$(BLOCK_NAME)/$(BLOCK_TOP).v \
	  TOP=$(BLOCK_TOP) PINS=flow/$(BLOCK_NAME)/pins.tcl UTILIZATION=$(BLOCK_UTILIZATION) OUT=$(BLOCK) \
	  $(TIMED) "block $(BLOCK_NAME) place, route  wall %e s  cpu %U+%S s" openroad -no_init -exit flow/platform/block.tcl \
	  > $(BLOCK)/openroad.log 2>&1 || { rm -f $(BLOCK)/$(BLOCK_TOP).odb $(BLOCK)/$(BLOCK_TOP).def; tail -20 $(BLOCK)/openroad.log; exit 1; }
	grep -E "^floorplan:|^rows:|Number of violations|stdCellPinNoAp|Total wire length =|ANT-000|Design area" $(BLOCK)/openroad.log | uniq
	$(TIMED) "block $(BLOCK_NAME) stream        wall %e s  cpu %U+%S s" $(PYTHON) flow/stream.py $(BLOCK)/$(BLOCK_TOP).def \
	  $(BLOCK)/$(BLOCK_TOP).gds --top $(BLOCK_TOP) --map $(KIT_MAP) --cells $(BLOCK_CELLS) --lef $(KIT_LEF) $(BLOCK_LEFS)

# Every target from 80 to 95% on the core and itera blocks and on the adder of tests/cases, four OpenROAD
# runs at a time, into build/sweep. It reads what make itera builds and runs outside CI (doc/block.md).
sweep: venv
	$(PYTHON) -m itera.sweep

# RING OSCILLATORS
# make ring writes the netlists of one ring, places, routes and extracts it on the shared platform, streams
# it, writes its LEF abstract and has signoff extract it into build/extracted for runs of the bench by hand.
# Our rings read the itera batch's cells and the typ Liberty of their cells' batches (it_fa20tg's is arith),
# so they run after make itera has built them. The kit ring reads the kit alone.
STYLE ?= it_fa21
RING_STAGES = 9
RING = build/ring/$(STYLE)
RING_TOP = ring_$(STYLE)_$(RING_STAGES)

ring: venv
	@mkdir -p $(RING)
	rm -f $(addprefix $(RING)/$(RING_TOP),.odb .def .gds .spef .routed.v .lef) $(RING)/route_drc.rpt
	$(PYTHON) -m itera.ringflow netlist --adder $(STYLE) --stages $(RING_STAGES)
	$(TIMED) "ring $(STYLE) layout     wall %e s  cpu %U+%S s" $(PYTHON) -m itera.ringflow layout --adder $(STYLE) \
	  --stages $(RING_STAGES)
	signoff extract signoff/itera.toml $(RING_TOP)

rings:
	$(MAKE) --no-print-directory ring STYLE=it_fa21
	$(MAKE) --no-print-directory ring STYLE=it_fa20tg
	$(MAKE) --no-print-directory ring STYLE=kit

kitref: venv
	@mkdir -p build
	$(PYTHON) -m itera char --corner typ --config kitref
	$(PYTHON) -m itera char --corner slow --config kitref
	$(TIMED) "signoff run kitref       wall %e s  cpu %U+%S s" signoff run signoff/kitref.toml

# The whole library in one configuration, so cells of every batch are abutted together
itera: kitref
	$(MAKE) --no-print-directory cells BATCH=itera
	$(MAKE) --no-print-directory char BATCH=logic
	$(MAKE) --no-print-directory char BATCH=arith
	$(MAKE) --no-print-directory route BLOCK_NAME=itera
	$(MAKE) --no-print-directory rings
	$(MAKE) --no-print-directory pytest-itera
	$(TIMED) "signoff run itera        wall %e s  cpu %U+%S s" signoff run signoff/itera.toml

signoff:
	@mkdir -p build
	$(TIMED) "signoff run $(BATCH)       wall %e s  cpu %U+%S s" signoff run signoff/$(BATCH).toml

# Every source is checked before the first copy, so a missing one leaves the committed views as they were
views: venv
	$(PYTHON) -m itera views

# DESIGNER'S EXAMPLE
# The core block from the committed views alone: Icarus on the Verilog, OpenSTA timing, SDF and power from a
# VCD, and Icarus again with the SDF (README, Using the library)
EXAMPLE = build/designer
EXAMPLE_SOURCES = tests/cases/designer/core_block_tb.v flow/core/core_block.v verilog/it_inv_1.v verilog/it_xx11.v \
	verilog/it_fa21.v

example:
	@mkdir -p $(EXAMPLE)
	iverilog -g2012 -DVCD='"$(EXAMPLE)/core_block.vcd"' -o $(EXAMPLE)/plain -s core_block_tb $(EXAMPLE_SOURCES)
	vvp -n $(EXAMPLE)/plain
	sta -no_init -no_splash -exit tests/cases/designer/core_block.tcl
	iverilog -g2012 -gspecify -Tmax -ginterconnect -DSDF='"$(EXAMPLE)/core_block.sdf"' -o $(EXAMPLE)/timed \
	  -s core_block_tb $(EXAMPLE_SOURCES)
	vvp -n $(EXAMPLE)/timed

# BENCHES
bench: venv
	@test -n "$(NAME)" || { echo "make bench: give NAME, for example make bench NAME=inv_fo4"; exit 2; }
	@mkdir -p build
	$(TIMED) "bench $(NAME) $(CORNER)    wall %e s  cpu %U+%S s" $(PYTHON) -m itera.bench $(NAME) --corner $(CORNER)

benches: venv
	@mkdir -p build
	$(TIMED) "benches                wall %e s  cpu %U+%S s" $(PYTHON) -m itera.bench --all

report:
	@echo "--- signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending || true
	@echo "--- $(TIMES)"; cat $(TIMES) 2>/dev/null || true
	@echo "--- budget, $$(nproc) cores"; $(PYTHON) -m itera.budget $(TIMES) || true

clean:
	rm -rf build
