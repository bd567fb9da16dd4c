# Ring-check case tool (run by tests/25_ring.test, a damage applied to a copy): writes
# a copy of a GDS with the shapes of one layer removed inside a box, every other
# layer unchanged (a layout Magic cannot draw, e.g. mcon left without its metal1).
#   klayout -b -r tests/cases/ring/strip.py -rd src=IN.gds -rd dst=OUT.gds \
#       -rd top=CELL -rd layer=68/20 -rd box=x1,y1,x2,y2      (box in um)
import sys
import pya

ly = pya.Layout()
ly.read(src)
cell = ly.cell(top)
if cell is None:
    print("strip.py: no cell %s" % top)
    sys.exit(2)
ln, dt = (int(v) for v in layer.split("/"))
idx = ly.find_layer(ln, dt)
if idx is None:
    print("strip.py: no layer %s" % layer)
    sys.exit(2)
x1, y1, x2, y2 = (float(v) for v in box.split(","))
cut = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
cell.flatten(True)
shapes = cell.shapes(idx)
kept = pya.Region(shapes) - cut
shapes.clear()
shapes.insert(kept)
ly.write(dst)
print("strip.py: wrote %s without %s in %s" % (dst, layer, box))
