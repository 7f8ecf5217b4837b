# rppd unit segment from the kit's KLayout PCell
#
# This script is Python because the kit's rppd PCell runs only inside KLayout.
# Magic's own rppd generator writes no EXTBlock (111/0), so LVS finds no
# resistor in its GDS, and no Tcl tool can run the PCell.
#
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -t -r layout/rppd_unit.py -rd w=2 -rd l=2 -rd out=build/gds/rppd_unit_w2_l2.gds
#
# w and l are in um. The cell takes its name from the GDS file, which tcl/rppd_string.tcl
# names after the size (bedtrim::rppd_unit).

import os
import sys
import pya

try:
    out
    w
    l
except NameError:
    sys.stderr.write("rppd_unit.py: give the size and the GDS path with -rd w=UM -rd l=UM -rd out=PATH\n")
    sys.exit(2)

# Take the size in whole nm, and refuse one off the 10 nm grid, because the PCell then
# draws a broken device without a warning
try:
    width = round(float(w) * 1000)
    length = round(float(l) * 1000)
except ValueError:
    sys.stderr.write("rppd_unit.py: w and l must be numbers in um, not '%s' and '%s'\n" % (w, l))
    sys.exit(2)
if abs(width - float(w) * 1000) > 1e-6 or abs(length - float(l) * 1000) > 1e-6 \
        or width % 10 or length % 10 or width < 500 or length < 500:
    sys.stderr.write("rppd_unit.py: w and l must be multiples of 0.01 um of at least 0.5 um, not %s and %s\n" % (w, l))
    sys.exit(2)
name = os.path.splitext(os.path.basename(out))[0]

# Draw one straight segment with no bends
layout = pya.Layout()
layout.technology_name = "sg13g2"
size = {"w": "%.2fu" % (width / 1000), "l": "%.2fu" % (length / 1000), "b": 0}
cell = layout.create_cell("rppd", "SG13_dev", size)
if cell is None:
    sys.stderr.write("rppd_unit.py: the kit's SG13_dev library gave no rppd PCell\n")
    sys.exit(1)

# Flatten the PCell into a plain cell, because Magic reads no PCell variant names
unit = layout.create_cell(name)
unit.copy_tree(cell)
layout.delete_cell(cell.cell_index())

# Check the Metal1 pads that the generator connects to, 0.3 um tall and 0.02 um inside the
# body's sides, 0.13 um beyond each end
metal1 = layout.find_layer(8, 0)
pads = sorted((box.bottom, box.top, box.left, box.right)
              for box in (shape.bbox() for shape in unit.shapes(metal1).each()))
expected = [(-430, -130, 20, width - 20), (length + 130, length + 430, 20, width - 20)]
if pads != expected:
    sys.stderr.write("rppd_unit.py: Metal1 pads %s, expected %s\n" % (pads, expected))
    sys.exit(1)

layout.write(out)
print("wrote %s (%s, w %s, l %s)" % (out, name, size["w"], size["l"]))
