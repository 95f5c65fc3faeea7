import pya

layout = pya.Layout()
layout.read(gds)
body, implant, salicide_block, ext_block = (layout.layer(number, 0) for number in (128, 14, 28, 111))

# Magic writes rppd without EXTBlock, so cover each body with its implant
# and salicide block as the kit's PCell does
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    cover = (pya.Region(cell.shapes(implant)) + pya.Region(cell.shapes(salicide_block))).interacting(bodies)
    cell.shapes(ext_block).insert(cover.merged())

layout.write(out)
