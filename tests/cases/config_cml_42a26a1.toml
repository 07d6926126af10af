# signoff/cml.toml of commit 42a26a1 (git show 42a26a1:signoff/cml.toml), kept unchanged below this line
# to compare its cell entries with those generated from the cell table
# Sign-off of the SG13G2 current-mode cell library

include = "signoff/cml.limits.toml"
name = "cml"

[library]
cells = ["cml_bias", "cml_buf_x1", "cml_ef_x1", "cml_latch_x1", "cml_mux2_x1", "cml_fill_1", "cml_fill_2", "cml_fill_4", "cml_fill_8"]
layout = "build/gds/{cell}.gds"
schematic = "netlist/{cell}.cdl"
lef = ["lef/{cell}.lef", "lef/cml_site.lef"]
verilog = "verilog/{cell}.v"
joined = ["VCC", "VEE", "VB"]

# At 125 C and 2.625 V ngspice's first plain Newton solve of some selector states
# sends the npn13G2 model's self-heating temperature to NaN, and the gmin and source
# stepping that follow then fail as well. noopiter starts the operating point with
# gmin stepping, which converges on every state, the swapped-select fault included.
# With the base filters and the redrawn selector one state at bcs, 125 C and 2.625 V
# failed again on a singular matrix at an inner collector node. rshunt puts 1e12 ohm
# from every node to ground, 1 pA at a volt, which solves it.
[spice]
options = "noopiter rshunt=1e12"

# Release 1 block, placed and routed by block/route.tcl (make block)
[routed]
odb = "build/block/cml_block.odb"
gds = "build/block/cml_block.gds"

# Liberty of each corner, from python3 -m cmlcells characterize
[[corner]]
name = "tt"
lib = ["lib/cml_tt.lib"]

[[corner]]
name = "ss"
lib = ["lib/cml_ss.lib"]

[[cell]]
name = "cml_bias"
ports = "IREF VB VCC VEE"
bench = "bias_tail"
reason = "a bias mirror has no logic; its stated bench stands in"

[[cell]]
name = "cml_buf_x1"
ports = "A A_N Y Y_N VB VCC VEE"
legal = "A ^ A_N"
levels = {A = ["vdd - 0.32", "vdd"], A_N = ["vdd - 0.32", "vdd"], Y = ["vdd - 0.25", "vdd - 0.05"], Y_N = ["vdd - 0.25", "vdd - 0.05"]}
bias = {VB = "open"}
fixture = "xbias IREF VB VCC VEE cml_bias\niref VCC IREF 100u"

[[cell]]
name = "cml_ef_x1"
ports = "A A_N Y Y_N VB VCC VEE"
legal = "A ^ A_N"
levels = {A = ["vdd - 0.32", "vdd"], A_N = ["vdd - 0.32", "vdd"], Y = ["vdd - vbe - 0.25", "vdd - vbe - 0.05"], Y_N = ["vdd - vbe - 0.25", "vdd - vbe - 0.05"]}
bias = {VB = "open"}
fixture = "xbias IREF VB VCC VEE cml_bias\niref VCC IREF 100u"

[[cell]]
name = "cml_latch_x1"
ports = "D D_N CK CK_N Q Q_N VB VCC VEE"
legal = "(D ^ D_N) & (CK ^ CK_N)"
levels = {D = ["vdd - 0.32", "vdd"], D_N = ["vdd - 0.32", "vdd"], CK = ["vdd - vbe - 0.32", "vdd - vbe"], CK_N = ["vdd - vbe - 0.32", "vdd - vbe"], Q = ["vdd - 0.25", "vdd - 0.05"], Q_N = ["vdd - 0.25", "vdd - 0.05"]}
bias = {VB = "open"}
fixture = "xbias IREF VB VCC VEE cml_bias\niref VCC IREF 100u"

[[cell]]
name = "cml_mux2_x1"
ports = "D0 D0_N D1 D1_N S S_N Y Y_N VB VCC VEE"
legal = "(D0 ^ D0_N) & (D1 ^ D1_N) & (S ^ S_N)"
levels = {D0 = ["vdd - 0.32", "vdd"], D0_N = ["vdd - 0.32", "vdd"], D1 = ["vdd - 0.32", "vdd"], D1_N = ["vdd - 0.32", "vdd"], S = ["vdd - vbe - 0.32", "vdd - vbe"], S_N = ["vdd - vbe - 0.32", "vdd - vbe"], Y = ["vdd - 0.25", "vdd - 0.05"], Y_N = ["vdd - 0.25", "vdd - 0.05"]}
bias = {VB = "open"}
fixture = "xbias IREF VB VCC VEE cml_bias\niref VCC IREF 100u"

# Fillers hold the rails, the ptap strip and the bias track, and no device.
# They get no Verilog model, because the placer inserts them into the rows and
# no netlist of the library instances one. VB is the bias track, left open.

[[cell]]
name = "cml_fill_1"
ports = "VB VCC VEE"
verilog = ""
bias = {VB = "open"}

[[cell]]
name = "cml_fill_2"
ports = "VB VCC VEE"
verilog = ""
bias = {VB = "open"}

[[cell]]
name = "cml_fill_4"
ports = "VB VCC VEE"
verilog = ""
bias = {VB = "open"}

[[cell]]
name = "cml_fill_8"
ports = "VB VCC VEE"
verilog = ""
bias = {VB = "open"}

[[bench]]
name = "vce_buf"
command = "python3 -m cmlcells vce --cell cml_buf_x1"
cell = ["cml_buf_x1", "cml_bias"]

[[bench]]
name = "vce_bias"
command = "python3 -m cmlcells vce --cell cml_bias"
cell = "cml_bias"

[[bench]]
name = "vce_ef"
command = "python3 -m cmlcells vce --cell cml_ef_x1"
cell = ["cml_ef_x1", "cml_bias"]

[[bench]]
name = "vce_latch"
command = "python3 -m cmlcells vce --cell cml_latch_x1"
cell = ["cml_latch_x1", "cml_bias"]

[[bench]]
name = "vce_mux"
command = "python3 -m cmlcells vce --cell cml_mux2_x1"
cell = ["cml_mux2_x1", "cml_bias"]

[[bench]]
name = "bias_tail"
deck = "benches/bias_tail.sp"

[[bench]]
name = "bias_droop"
deck = "benches/bias_droop.sp"

[[bench]]
name = "bias_kick"
deck = "benches/bias_kick.sp"
post = "python3 -m cmlcells kick"

# Swing, tail current, delay and ring benches

[[bench]]
name = "buf_dc"
deck = "benches/buf_dc.sp"

[[bench]]
name = "ef_dc"
deck = "benches/ef_dc.sp"

[[bench]]
name = "latch_dc"
deck = "benches/latch_dc.sp"

[[bench]]
name = "mux_dc"
deck = "benches/mux_dc.sp"

[[bench]]
name = "buf_delay"
deck = "benches/buf_delay.sp"

[[bench]]
name = "ef_delay"
deck = "benches/ef_delay.sp"

[[bench]]
name = "latch_delay"
deck = "benches/latch_delay.sp"

[[bench]]
name = "mux_delay"
deck = "benches/mux_delay.sp"

[[bench]]
name = "buf_ring"
deck = "benches/buf_ring.sp"

# Duty-cycle distortion benches

[[bench]]
name = "buf_dcd"
deck = "benches/buf_dcd.sp"

[[bench]]
name = "ef_dcd"
deck = "benches/ef_dcd.sp"

[[bench]]
name = "latch_dcd"
deck = "benches/latch_dcd.sp"

[[bench]]
name = "mux_dcd"
deck = "benches/mux_dcd.sp"

# Toggle-rate benches

[[bench]]
name = "buf_toggle"
command = "python3 -m cmlcells toggle --cell cml_buf_x1"
cell = ["cml_buf_x1", "cml_bias"]

[[bench]]
name = "ef_toggle"
command = "python3 -m cmlcells toggle --cell cml_ef_x1"
cell = ["cml_ef_x1", "cml_bias", "cml_latch_x1"]

[[bench]]
name = "latch_toggle"
command = "python3 -m cmlcells toggle --cell cml_latch_x1"
cell = ["cml_latch_x1", "cml_bias", "cml_buf_x1"]

[[bench]]
name = "mux_toggle"
command = "python3 -m cmlcells toggle --cell cml_mux2_x1"
cell = ["cml_mux2_x1", "cml_bias", "cml_buf_x1"]

[[rebuilt]]
committed = "lef/*.lef"
built = "build/lef/*.lef"

[[rebuilt]]
committed = "netlist/*.cdl"
built = "build/netlist/*.cdl"

[[rebuilt]]
committed = "lib/*.lib"
built = "build/lib/*.lib"

[[rebuilt]]
committed = "verilog/*.v"
built = "build/verilog/*.v"

[[fault]]
name = "buf_tail_detached_lvs"
patch = "tests/faults/buf_tail_detached.patch"
build = "make gds"
fails = "lvs"

[[fault]]
name = "buf_tail_detached_current"
patch = "tests/faults/buf_tail_detached.patch"
build = "make gds"
fails = "spec:bias_tail"

[[fault]]
name = "latch_cross_cut"
patch = "tests/faults/latch_cross_cut.patch"
build = "make gds"
fails = "lvs"

[[fault]]
name = "mux_select_swap_logic"
patch = "tests/faults/mux_select_swap.patch"
build = "make views"
fails = "logic"

[[fault]]
name = "mux_select_swap_states"
patch = "tests/faults/mux_select_swap.patch"
build = "make views"
fails = "spec:mux_states"
