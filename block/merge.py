# Routed GDS of the block
#
# klayout -zz -r block/merge.py -rd design=build/block/cml_block.def
#   -rd out=build/block/cml_block.gds -rd gds="build/gds/cml_bias.gds ..."
# The DEF's cells are taken from the cells' own GDS, never from their LEF.

import glob
import os

import pya

platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")
tech_lef = os.path.join(platform, "lef", "sg13g2_tech.lef")


# KLayout ends with status 0 on sys.exit, so stop with an exception instead
def fail(message):
    raise RuntimeError(f"merge: {message}")


# Read the cells' layouts
cell_layouts = []
for path in gds.split():
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    layout = pya.Layout()
    layout.read(path)
    cell_layouts.append(layout)

# Read the DEF with the cells' GDS in place of their abstracts
options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = os.path.abspath("block/sg13g2_block.map")
config.read_lef_with_def = False
config.lef_files = [tech_lef, os.path.abspath("build/lef/cml_site.lef")] + \
    sorted(os.path.abspath(path) for path in glob.glob("build/lef/cml_*.lef")
           if not path.endswith("cml_site.lef"))
config.macro_resolution_mode = 2
config.macro_layouts = cell_layouts
config.produce_cell_outlines = False
options.lefdef_config = config

block = pya.Layout()
block.read(design, options)

# Every placed cell must have come from its GDS
missing = [cell.name for cell in block.each_cell() if cell.is_ghost_cell()]
if missing:
    fail("cells without a layout: " + " ".join(sorted(missing)))

top = block.top_cell()
block.write(out)
print(f"merge: wrote {out}, top cell {top.name}, {top.bbox().width() * block.dbu:.2f} by "
      f"{top.bbox().height() * block.dbu:.2f} um")
