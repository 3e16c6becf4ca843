# ---------------------------------------------------------------------------
# line.toml  signoff configuration of the plain metal lines
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

# The unit tests draw the layouts into the folder given by -D lines=FOLDER,
# so that no GDS is kept in the tree.
[vars]
lines = "build/line"

[library]
cells     = ["line_met1", "line_met2", "line_met1_wide", "line_pair"]
layout    = "$lines/{cell}.gds"
schematic = "tests/cases/line/{cell}.spice"
