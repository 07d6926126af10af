# Rules that read committed views, as the Makefile's did before the one-way flow
build/extracted/%.spice: build/gds/%.gds netlist/%.cdl
	signoff extract signoff/cml.toml $*

LIB_INPUTS := $(LOGIC:%=build/extracted/%.spice) $(LOGIC:%=lef/%.lef)

# Rules that read built views, and the one that copies them over the committed ones
build/lib/cml_tt.lib: $(LOGIC:%=build/lef/%.lef)
	$(PYTHON) -m cmlcells characterize --out build/lib

views: netlists lef
	cp build/netlist/*.cdl netlist/
	cp build/lef/*.lef lef/

rails: block
	$(PYTHON) -m cmlcells rails build/block/cml_block.def --lef lef/cml_site.lef
