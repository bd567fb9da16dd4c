# Writes the two small layouts whose KLayout reports are the cases of the KLayout
# DRC reader (tests/20_readers.test): clean.gds, one 1 x 1 um metal1 square, and
# m1space.gds, two squares 0.135 um apart (rule m1.2 asks 0.14 um).
# Run by make_rdb.sh with $PYTHON_EXE (the Python that has the klayout module).
import klayout.db as db
for name, boxes in (("clean", [(0, 0, 1000, 1000)]),
                    ("m1space", [(0, 0, 1000, 1000), (1135, 0, 2135, 1000)])):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("t")
    m1 = ly.layer(68, 20)
    for b in boxes:
        c.shapes(m1).insert(db.Box(*b))
    ly.write(name + ".gds")
