# sg13dp

sg13dp is a pitch-matched datapath cell library for the IHP SG13G2 process at
1.2 V. Every cell is generated in Python as a KLayout PCell from one primitive,
`mos_stack`, and every view is rebuilt from source and signed off on each
landing. The cells abut the kit's own `sg13g2_stdcell` cells on the kit's
CoreSite rows.

## Cells

The first release holds the cells below. The five row cells are drawn and
characterised. The driver is drawn and sized, and meets its rows on its
benches. It has no Liberty yet, and what it lacks stands on the open list,
`signoff/pending`, with the slice.

| Cell | Function | Sites | State |
|---|---|---|---|
| sg13dp_xor2_1 | X = A ^ B | 8 | drawn, DRC, LVS, LEF and abutment clean, Liberty and timing Verilog at three corners, routed in the block |
| sg13dp_xnor2_1 | X = !(A ^ B) | 8 | drawn, DRC, LVS, LEF and abutment clean, Liberty and timing Verilog at three corners, routed in the block |
| sg13dp_fa_1 | mirror full adder | 18 | drawn, DRC, LVS, LEF and abutment clean, Liberty and timing Verilog at three corners, routed in the block |
| sg13dp_gp_1 | carry generate/propagate | 8 | drawn, DRC, LVS, LEF and abutment clean, Liberty and timing Verilog at three corners, routed in the block |
| sg13dp_updn_1 | strobe gate | 13 | drawn, DRC, LVS, LEF and abutment clean, Liberty and timing Verilog at three corners, routed in the block |
| sg13dp_jdriver | latched bus driver (block of two rows) | 189 | drawn, DRC, LVS and LEF clean, logic checked at three corners, every driver row met at three corners, Y limited to 2 pF, no Liberty yet |
| sg13dp_slice8 | 8-bit slice (block) | | not drawn |

## Use

Two commands do all the set-up on a fresh machine:

    make          # build every view into build/ and run signoff
    make test     # the same build, the unit tests, then signoff

`make` extracts every cell with `signoff extract`, characterises it with
ngspice at the three corners of the specification and writes LEF, Liberty and
timing Verilog under `build/`. The driver has no Liberty yet, so its Verilog
is the function alone. `make views` copies them into `lef/`, `lib/`
and `verilog/`, and no other step writes into the committed view folders.
`make comparison RUN="..."` writes `doc/comparison.rst` from the built Liberty
and the kit's, naming the run given.

The driver's benches in `benches/` run inside signoff's spec check. While
designing, `signoff sim signoff/sg13dp.toml driver` (or `stress`) prints
what one bench measures, and `build/venv/bin/python -m sg13dp.benches tables
build/signoff/sg13dp/spec` writes the datasheet's tables of the driver from
the last signoff run.

The build also places and routes `block/`, the slice's row-cell logic with
kit cells standing in for the cells not drawn yet, through
OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform (`make block`, into
`build/block/`). signoff's routed check reads its final database and GDS.
`doc/block.rst` describes the block and its figures.

## Tools

The build needs Python 3.11 or later (the Makefile makes its own venv with
KLayout's Python module and pytest) and the tools of the machine image:
`signoff`, KLayout, Magic, Netgen, ngspice, OpenROAD, Yosys and Icarus
Verilog, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` and
OpenROAD-flow-scripts under `$FLOW_HOME`. The extraction that the characteriser simulates is
`signoff extract`, so `signoff` is needed for the build as well as for
sign-off.

`signoff` is the project's sign-off command and is not part of this
repository. Its last line is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`,
which lists every part of the first release that is not built or not met
yet. No release is cut while that list holds a row.

## Layout of the repository

| Path | Contents |
|---|---|
| sg13dp/ | tech.py (layers and rules), pcells/ (mos_stack and one module per cell), layout.py (GDS), abstract.py (LEF), conventions.py (pin access check), char/ (characteriser), libread.py (Liberty reader), verilog.py (timing Verilog), compare.py (kit comparison), benches.py and stress.py (the driver's bench runner and stress finder) |
| benches/ | the driver's SPICE benches (delay and input, bootstrap capacitance, stress), run by signoff through `sg13dp.benches` |
| cells/ | hand-written schematics (CELL.spice) and Verilog functions (CELL.func.v) |
| block/ | routed block: netlist, SDC, ORFS configuration and its Tcl hooks |
| signoff/ | sg13dp.toml, the locked sg13dp.limits.toml, pending |
| lef/, lib/, verilog/ | committed LEF, Liberty and timing Verilog, copied from build/ by `make views` |
| doc/ | conventions, datasheet, cell designs, the driver, routed block, kit comparison, design review, budget |
| tests/ | pytest tests, with the inputs they write in cases/ (layouts, decks, the block testbench) and files from elsewhere in fixtures/; faults/ holds the patches that plant deliberate test bugs for signoff's faults check |
| .ci/run | installs, tests, builds and signs off |
