# Faults

Patches that plant a deliberate test bug in a copy of the project, for the faults check of signoff. The first lines of each patch say so, and each changes the schematic and the layout generator together, so that LVS stays clean and a functional check must catch the bug. `signoff/sg13dp.toml` lists each patch in a `[[fault]]` entry with the check item it must fail.

| Patch | Change | Must fail |
|---|---|---|
| driver_updn_swapped.patch | UP and DN exchanged at the inputs of sg13dp_jdriver | logic of sg13dp_jdriver |
| driver_cap_cut.patch | Gate of the bootstrap capacitor Cb taken from n9 to n5 in the schematic and the generator | spec row driver_cboot |
