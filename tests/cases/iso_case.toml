# ------------------------------------------------------------------------
# iso_case.toml  extraction of the nmos_iso test cell
# ------------------------------------------------------------------------
kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = ["case_nmos_iso"]
layout    = "build/cases/{cell}.gds"
schematic = "tests/cases/{cell}.spice"

[[cell]]
name  = "case_nmos_iso"
row   = false
ports = "D1 G1 S1 WELL RING D2 G2 VSS"
