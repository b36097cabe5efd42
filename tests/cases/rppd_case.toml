# ------------------------------------------------------------------------
# rppd_case.toml  drawn checks and extraction of the rppd test cell
# ------------------------------------------------------------------------
kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = ["case_rppd"]
layout    = "build/cases/{cell}.gds"
schematic = "tests/cases/{cell}.spice"

[[cell]]
name  = "case_rppd"
row   = false
ports = "A B VSS"
