# Sign-off configuration that reads committed views
[library]
schematic = "netlist/{cell}.cdl"
layout = "build/gds/{cell}.gds"

[[corner]]
name = "tt"
lib = ["lib/cml_tt.lib"]

[[rebuilt]]
committed = "lef/*.lef"
built = "build/lef/*.lef"
