# Circuit fault on the power row

## Failure

The planted fault on the power row patched the tail of cml2cmos in its schematic. Once cml2cmos is drawn, the benches of signoff/mercer_quad.toml simulate its extraction, so a patch to the schematic no longer reaches the power row.

## Fix

The fault now patches the bias cell, which stays a schematic: the copy that feeds the six converters is entered as w=1920 where w=192 belongs (`tests/faults/bias_buffer_width.patch`). Each converter then gets ten times its reference, and its tail runs up to the current that its load resistors allow. The model bench at tt on a copy with the patch (`signoff sim signoff/mercer_quad.toml model --corner tt`, schematics) gave 37.46 mW against the specification's 35 mW.
