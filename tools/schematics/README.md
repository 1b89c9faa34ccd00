# Schematic generators

The leaf schematics in xschem/ that are not yet drawn by hand are written by the Python scripts in this folder. The detector, pump, bias cell, oscillator core and both buffers are drawn by hand and have no script. A generated sheet has no wires. Every device pin carries a lab_pin label on its end point, the ports are placed in a column at the left, and the reason for each size is a text item beside its device. A text item at the top left of every sheet names the script that wrote it.

To change a leaf, we edit its script, run it and then run `make netlists`. A script finds xschem/ from its own location, so it can be run from any folder. It rewrites every schematic it owns, and a hand edit to one of those sheets is lost at the next run. The port order of each .subckt line is the order of the port list in the script.

| Folder | Script | Schematics |
|---|---|---|
| oscillator/ | leaves.py, with the sheet writer in sheet.py | varbank, varbias |
| divider/ | leaves.py, with the sheet writer in sheet.py | cml_div2, cml2cmos, cmos_div2 |
| frontend/ | one script a block, with shared helpers in leaf.py | lf, refmon |

The oscillator script gives resistors in ohms and converts them to res_high_po body lengths at typical sheet and end resistance, rounded to 0.01 um. The divider script gives the lengths directly.
