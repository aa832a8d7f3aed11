# Extracted cells: one device a finger

## Failure

The first divquad run on the extraction of the drawn cells took 67 s at tt, where the schematics take 9.5 s. The quad and loop benches, which hold the divider and six converters too, would have grown in proportion, and the loop bench already takes most of CI's time.

## Cause

Magic writes every finger of a drawn transistor as a device of its own, so the 40-finger tails of cml_div2 became 40 devices each and the extraction of cml2cmos held 58 transistors against the schematic's 17. ngspice evaluates the model of each one.

## Fix

`make layout` passes Magic's extraction (`signoff extract layout/extract.toml CELL`) through `python3 -m mercer.netlist`, which merges the fingers that share their four nets, model, length and finger width into one device of nf fingers, with widths, areas and perimeters summed, and keeps every extracted capacitor. Both configurations name the merged netlist as the cells' extraction (`extracted` in signoff/quadrature_divider.toml and signoff/mercer_quad.toml), and signoff checks it against the schematic and against Magic's capacitance. `layout/extract.toml` is a configuration without that key, so `signoff extract` runs Magic.

The deck that signoff wrote for divquad at tt gave the same figures on both netlists within 0.003 degree and 0.006 % of duty cycle, in 9.7 s against 67 s.
