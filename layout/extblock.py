# Resistor blocking layer

# Magic writes the rppd resistors without EXTBlock (111/0), which the kit's
# decks need to tell a resistor body from a plain pSD poly, so copy each
# resistor cell's pSD (14/0) onto EXTBlock.
import sys
import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: extblock.py FILE.gds")
path = sys.argv[1]
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    sys.exit(f"extblock: cannot read {path}: {error}")

psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        for shape in cell.shapes(psd).each():
            cell.shapes(extblock).insert(shape.polygon)
            count += 1
if count == 0:
    sys.exit(f"extblock: no rppd cell with pSD in {path}")
layout.write(path)
print(f"extblock: {count} EXTBlock shapes in {path}")
