# Readers of committed views, as characterize.py and block/merge.py were before the one-way flow
LEF = PROJECT / "lef"
config.lef_files = [tech_lef, os.path.abspath("lef/cml_site.lef")]
path = root / "netlist" / f"{cell}.cdl"

# Readers of built views and of the kit's files
LEF = PROJECT / "build" / "lef"
library = read_library(kit_folder() / STDCELL / "lib" / corner.kit_library)
tech_lef = os.path.join(platform, "lef", "sg13g2_tech.lef")
