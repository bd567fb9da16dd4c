# Writes the two small layouts whose KLayout reports are the cases of the KLayout
# DRC reader (tests/20_readers.test): clean.gds, one 1 x 1 um metal1 square, and
# m1space.gds, two such squares 0.135 um apart (rule m1.2 asks 0.14 um). Each square
# carries a 0.15 um via1 under a 0.32 um metal2 pad, so that the floating-metal group
# (m1.x, m2.x: metal that touches no via) finds nothing on either layout.
# Run by make_rdb.sh with $PYTHON_EXE (the Python that has the klayout module).
import klayout.db as db
for name, xs in (("clean", [0]), ("m1space", [0, 1135])):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("t")
    m1 = ly.layer(68, 20)
    via = ly.layer(68, 44)
    m2 = ly.layer(69, 20)
    for x in xs:
        c.shapes(m1).insert(db.Box(x, 0, x + 1000, 1000))
        c.shapes(via).insert(db.Box(x + 425, 425, x + 575, 575))
        c.shapes(m2).insert(db.Box(x + 340, 340, x + 660, 660))
    ly.write(name + ".gds")
