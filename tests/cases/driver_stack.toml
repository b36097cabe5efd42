# ------------------------------------------------------------------------
# driver_stack.toml  DRC of the driver between its neighbours
# ------------------------------------------------------------------------
kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = ["case_driver_stack"]
layout    = "build/cases/{cell}.gds"
schematic = "cells/sg13dp_jdriver.spice"

[[cell]]
name = "case_driver_stack"
row  = false
