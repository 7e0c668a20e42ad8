# EXTBlock on rppd bodies
#
# Magic writes rppd without its EXTBlock layer (111/0), without which the
# kit takes the body for plain poly. This adds it over each PolyRes body,
# as wide as the kit's own rppd cell draws it: SalBlock's 0.2 um beside
# the body and pSD's 0.61 um beyond each end.
# Run: klayout -zz -rd gds=FILE -r layout/extblock.py

import pya

layout = pya.Layout()
layout.read(gds)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
added = 0
for cell in layout.each_cell():
    bodies = [shape.bbox() for shape in cell.shapes(polyres).each()]
    for body in bodies:
        cell.shapes(extblock).insert(body.enlarged(pya.Vector(200, 610)))
        added += 1
if added == 0:
    raise SystemExit("extblock: no rppd body in " + gds)
layout.write(gds)
print(f"extblock: {added} rppd bodies in {gds}")
