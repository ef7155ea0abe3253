# klayout -b -r layout/resistor_layers.py -rd source=IN.gds -rd target=OUT.gds
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0); the kit's own rhigh cell
# draws both over the resistor's pSD, and so does this.
import pya

layout = pya.Layout()
layout.read(source)
psd, nsd, block, body = (layout.layer(n, 0) for n in (14, 7, 111, 128))

resistors = [cell for cell in layout.each_cell() if not cell.shapes(body).is_empty()]
if not resistors:
    raise RuntimeError(f"no rhigh cell (PolyRes 128/0) in {source}")
for cell in resistors:
    if cell.shapes(psd).is_empty():
        raise RuntimeError(f"rhigh cell {cell.name} has no pSD to copy")
    for shape in cell.shapes(psd).each():
        cell.shapes(nsd).insert(shape)
        cell.shapes(block).insert(shape)
    print(f"{cell.name}: nSD and EXTBlock added")
layout.write(target)
