# rppd unit segment from the kit's KLayout PCell
#
# This script is Python because the kit's rppd PCell runs only inside KLayout.
# Magic's own rppd generator writes no EXTBlock (111/0), so LVS finds no
# resistor in its GDS, and no Tcl tool can run the PCell.
#
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -t -r layout/rppd_unit.py -rd out=build/gds/rppd_unit.gds

import sys
import pya

# Keep w and l equal to rppd_width and rppd_length in tcl/rppd_string.tcl
WIDTH = "2.0u"
LENGTH = "2.0u"
NAME = "rppd_unit"

try:
    out
except NameError:
    sys.stderr.write("rppd_unit.py: give the GDS path with -rd out=PATH\n")
    sys.exit(2)

# Draw one straight segment with no bends
layout = pya.Layout()
layout.technology_name = "sg13g2"
cell = layout.create_cell("rppd", "SG13_dev", {"w": WIDTH, "l": LENGTH, "b": 0})
if cell is None:
    sys.stderr.write("rppd_unit.py: the kit's SG13_dev library gave no rppd PCell\n")
    sys.exit(1)

# Flatten the PCell into a plain cell, because Magic reads no PCell variant names
unit = layout.create_cell(NAME)
unit.copy_tree(cell)
layout.delete_cell(cell.cell_index())

# Check the Metal1 pads that the generator connects to
metal1 = layout.find_layer(8, 0)
pads = sorted((box.bottom, box.top, box.left, box.right)
              for box in (shape.bbox() for shape in unit.shapes(metal1).each()))
expected = [(-430, -130, 20, 1980), (2130, 2430, 20, 1980)]
if pads != expected:
    sys.stderr.write("rppd_unit.py: Metal1 pads %s, expected %s\n" % (pads, expected))
    sys.exit(1)

layout.write(out)
print("wrote %s (%s, w %s, l %s)" % (out, NAME, WIDTH, LENGTH))
