# SG13G2 current-mode cell library

# Every folder under cells/ is a cell of the table
CELLS := $(sort $(notdir $(patsubst %/,%,$(wildcard cells/*/))))
FILLERS := $(filter cml_fill_%,$(CELLS))
LOGIC := $(filter-out $(FILLERS),$(CELLS))
PYTHON ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
ifndef FLOW_HOME
$(error FLOW_HOME must name the OpenROAD flow scripts, whose ihp-sg13g2 platform holds the technology LEF)
endif
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/netlist/%.cdl)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/cml_site.lef

.PHONY: all config gds netlists extract lef lib verilog block decks views libs test levels rails currents balance sta unit signoff clean

all: config netlists gds extract lef lib verilog block

# Sign-off cell entries from the cell table, to compare with the committed signoff/cml.cells.toml
config: build/config/cml.cells.toml

build/config/cml.cells.toml: cells/library.yml cmlcells/config.py cmlcells/table.py
	$(PYTHON) -m cmlcells config --out $@

# Layouts from the Ruby macros
.SECONDEXPANSION:
gds: $(GDS)

build/gds/%.gds: cells/$$*/$$*.rb layout/template.rb rules/template.yml
	@# The kit's PCell library preprocesses into TMPDIR, so give every run its own
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r $< -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status

# Schematic netlists from xschem
netlists: $(CDL)

build/netlist/%.cdl: cells/$$*/$$*.sch scripts/netlist.sh xschemrc
	scripts/netlist.sh -o build/netlist $*

# Extracted netlists for characterisation
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.cdl
	signoff extract signoff/cml.toml $*

# Liberty at both corners from the extracted netlists, rerun only when an input changes
CHARACTERIZE := $(addprefix cmlcells/,characterize.py liberty.py config.py table.py spice.py vce.py)
LIB_INPUTS := $(LOGIC:%=build/extracted/%.spice) $(CHARACTERIZE) $(LOGIC:%=build/lef/%.lef) signoff/cml.toml signoff/cml.cells.toml signoff/cml.limits.toml cells/library.yml

lib: build/lib/cml_tt.lib

build/lib/cml_tt.lib: $(LIB_INPUTS)
	$(PYTHON) -m cmlcells characterize --out build/lib

# Verilog models with delays from the typical Liberty file, none for the fillers
verilog: $(LOGIC:%=build/verilog/%.v)

build/verilog/%.v: build/lib/cml_tt.lib cells/$$*/$$*.v cmlcells/verilog.py
	$(PYTHON) -m cmlcells verilog --lib build/lib/cml_tt.lib --out build/verilog $*

# LEF abstracts from Magic, all in one run, since each run writes the site too
lef: $(LEF)

$(LEF) &: $(GDS) cmlcells/lef.py magic/lef.tcl cells/library.yml rules/template.yml
	$(PYTHON) -m cmlcells lef --out build/lef $(CELLS)

# Routed block from OpenROAD, with the cells' GDS merged in
BLOCK_INPUTS := block/cml_block.v block/route.tcl block/merge.py block/sg13g2_block.map rules/template.yml \
	$(GDS) $(LEF)
block: build/block/cml_block.gds

build/block/cml_block.gds: $(BLOCK_INPUTS)
	mkdir -p build/block
	openroad -exit -no_init block/route.tcl > build/block/route.log 2>&1 || \
		{ tail -40 build/block/route.log; echo "block: openroad failed, see build/block/route.log"; exit 1; }
	grep -E "DRT-0199|ANT-000[12]" build/block/route.log | tail -3
	klayout -zz -r block/merge.py -rd design=build/block/cml_block.def -rd out=$@ -rd gds="$(GDS)"

# Template checks on the built layouts
decks: gds
	klayout -b -r decks/bias_track.drc -rd input="$(GDS)"
	klayout -b -r decks/supply_rails.drc -rd input="$(GDS)"
	klayout -b -r decks/symmetry.drc -rd input="$(GDS)"

# Copy the built views over the committed ones
views: netlists lef
	cp build/netlist/*.cdl netlist/
	cp build/lef/*.lef lef/

# Copy the built timing views over the committed ones
libs: lib verilog
	mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Signal levels of the routed block and the bench decks; a missing file fails the check
levels:
	$(PYTHON) -m cmlcells levels block/cml_block.v benches/*.sp

# Cell table currents against the spec rows, the schematics and the reference current
currents: netlists
	$(PYTHON) -m cmlcells currents

# Current and drop of every rail segment of the routed block
rails: block
	$(PYTHON) -m cmlcells rails build/block/cml_block.odb

# Coupling balance of every output pair on the extracted netlists
balance: extract
	$(PYTHON) -m cmlcells balance

# Timing of the routed block with the kit's Liberty read first; any warning, unit other than
# the kit's or load past a limit fails
sta: block build/lib/cml_tt.lib
	$(PYTHON) -m cmlcells sta

# Unit tests, one test file a worker, since the ngspice-bound files take longest
unit:
	$(PYTHON) -m pytest -q -n $(shell nproc) --dist loadfile tests

signoff: all
	signoff run signoff/cml.toml

# Corner sweep of the DC rows and the fast-corner Liberty, outside make test and CI
SWEEP_CELLS := cml_bias cml_buf_x1 cml_ef_x1 cml_latch_x1 cml_mux2_x1
FAST_CORNER := fast_cold
.PHONY: sweep

build/lib/cml_$(FAST_CORNER).lib: $(LIB_INPUTS) signoff/sweep.toml
	$(PYTHON) -m cmlcells characterize --corners signoff/sweep.toml --corner $(FAST_CORNER) --out build/lib

sweep: $(SWEEP_CELLS:%=build/gds/%.gds) $(SWEEP_CELLS:%=build/netlist/%.cdl) build/lib/cml_$(FAST_CORNER).lib
	@mkdir -p build
	@rm -f build/sweep.status
	@{ signoff run signoff/sweep.toml --only spec,rebuilt; echo $$? > build/sweep.status; } 2>&1 | tee build/sweep.log
	@# Repeat the verdict below the notes, and fail unless signoff gave one and exited 0
	@verdict=$$(grep '^SIGNOFF ' build/sweep.log | tail -n 1); status=$$(cat build/sweep.status 2>/dev/null); \
		echo "sweep: $${verdict:-no verdict line} (exit $${status:-unknown}), rows in build/signoff/sweep/spec/table.md"; \
		test "$$status" = 0 && test -n "$$verdict" && ! echo "$$verdict" | grep -q '^SIGNOFF \(FAIL\|ERROR\)'

test: all decks levels currents rails balance sta signoff unit

clean:
	rm -rf build

# Device stacks of the tallest cells, checked by the kit's DRC
PROBE_CELLS := stack_latch_x1 stack_latch_h
RUN_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.PHONY: probe

build/probe/stack_probe.gds: layout/stack_probe.rb layout/template.rb rules/template.yml
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r $< -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status

# Density rules are for finished tiles, not cells
probe: build/probe/stack_probe.gds
	for cell in $(PROBE_CELLS); do \
		$(PYTHON) $(RUN_DRC) --path=$< --topcell=$$cell --run_dir=build/probe/drc_$$cell --mp=2 --no_density || exit 1; \
	done
