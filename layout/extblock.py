import pya

# Magic writes rppd without EXTBlock (111/0), so the kit's LVS would not see a resistor. It takes the pSD
# outline of each resistor cell, which encloses the poly by the 0.18 um that Rppd.d asks of EXTBlock.
layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(pya.Region(cell.shapes(psd)).merged())
layout.write(gds)
