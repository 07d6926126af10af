# SG13G2 current-mode cell library

CELLS := cml_bias cml_buf_x1 cml_ef_x1 cml_latch_x1 cml_mux2_x1
PYTHON ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/netlist/%.cdl)

.PHONY: all gds netlists extract lef lib verilog decks views libs test unit signoff clean

all: netlists gds extract lef lib verilog

# Layouts from the Ruby macros
.SECONDEXPANSION:
gds: $(GDS)

build/gds/%.gds: cells/$$*/$$*.rb layout/template.rb rules/template.yml
	@# The kit's PCell library preprocesses into TMPDIR, so give every run its own
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r $< -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status

# Schematic netlists from xschem
netlists:
	scripts/netlist.sh -o build/netlist $(CELLS)

# Extracted netlists for characterisation
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds netlist/%.cdl
	signoff extract signoff/cml.toml $*

# Liberty at both corners from the extracted netlists, rerun only when an input changes
CHARACTERIZE := $(addprefix cmlcells/,characterize.py liberty.py config.py table.py spice.py vce.py)
LIB_INPUTS := $(EXTRACTED) $(CHARACTERIZE) $(CELLS:%=lef/%.lef) signoff/cml.toml signoff/cml.limits.toml cells/library.yml

lib: build/lib/cml_tt.lib

build/lib/cml_tt.lib: $(LIB_INPUTS)
	$(PYTHON) -m cmlcells characterize --out build/lib

# Verilog models with delays from the typical Liberty file
verilog: $(CELLS:%=build/verilog/%.v)

build/verilog/%.v: build/lib/cml_tt.lib cells/$$*/$$*.v cmlcells/verilog.py
	$(PYTHON) -m cmlcells verilog --lib build/lib/cml_tt.lib --out build/verilog $*

# LEF abstracts from Magic
lef: gds
	$(PYTHON) -m cmlcells lef --out build/lef $(CELLS)

# Template checks on the built layouts
decks: gds
	klayout -b -r decks/bias_track.drc -rd input="$(GDS)"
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

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cml.toml

test: all decks unit signoff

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
