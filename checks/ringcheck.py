# Deskim ring check: is every MOS device of a GDS enclosed by a closed, contacted
# guard ring of the matching kind?
#
#   klayout -b -r checks/ringcheck.py -rd gds=FILE -rd top=CELL [-rd report=OUT]
#   (also: $PYTHON_EXE checks/ringcheck.py FILE CELL [OUT], with the klayout module)
#
# Prints one line per device and a summary line, and writes the same lines to
# OUT when given. Exit status 0 when every device passes, 1 when a device fails,
# 2 on ERROR (missing, empty or unreadable GDS, no top cell of that name, a layout
# without any MOS device, or a crash). checks/ringcheck.sh wraps this and also
# judges the written report.
#
# Layers (GDS layer/datatype, as in the kit's $PDK_ROOT/sky130A/libs.tech/klayout/
# drc/sky130A_mr.drc and tech/sky130A.map): diff 65/20, tap 65/44, poly 66/20,
# licon 66/44, li 67/20, mcon 67/44, met1 68/20, nwell 64/20, nsdm 93/44,
# psdm 94/20, hvi 75/20. The top cell is flattened.
#
# Definitions used:
#   gate      poly AND diff.
#   device    one connected diffusion (diff) polygon that carries at least one gate;
#             its gates are its fingers. One report line per device.
#   type      from the implant over its gates: all gate area under nsdm and none
#             under psdm = NMOS; all under psdm and none under nsdm = PMOS; else
#             undecided (FAIL). An NMOS gate must lie wholly outside nwell and a
#             PMOS gate wholly inside nwell, else FAIL (gate in the wrong well).
#   ring kind NMOS: p-tap = (tap AND psdm) NOT nwell.
#             PMOS: n-tap = tap AND nsdm AND nwell.
#   closed    a connected polygon of the ring-kind tap has a hole, and the device's
#             whole diffusion lies inside that hole.
#   side      for that hole, with H = the hole's bounding box and B = the ring
#             polygon's bounding box, the four strips beyond H: bottom
#             [H.left, H.right] x [B.bottom, H.bottom], top [H.left, H.right] x
#             [H.top, B.top], left [B.left, H.left] x [H.bottom, H.top], right
#             [H.right, B.right] x [H.bottom, H.top] (corner squares belong to no
#             side). A side's tap is the part of the ring polygon in its strip that
#             touches the hole's edge; its box is that part's bounding box.
#   contacted every one of the four sides carries, inside its box, a licon on its
#             tap, li over that licon, an mcon on that li and metal1 on that mcon.
#   PASS      the device's type is decided, its gate is in the right well, and at
#             least one closed ring of its kind around it is contacted.
# A layout with no device at all is ERROR (never a pass).
#
# Not built yet (a later part of Milestone 1): every MiM capacitor array must have
# a complete dummy ring. mim_dummy_ring() below is the place for it; today it only
# prints a NOTBUILT line with the number of capm shapes and does not change the
# verdict.

import os
import sys

try:
    import pya  # inside klayout
except ImportError:  # a Python with the klayout module
    import klayout.db as pya

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "capm": (89, 44),
}
SIDES = ("b", "t", "l", "r")


def arg(name, pos):
    """A -rd variable of klayout, or a positional command-line argument."""
    v = globals().get(name)
    argv = getattr(sys, "argv", [])
    if v is None and argv and argv[0].endswith("ringcheck.py") and len(argv) > pos:
        v = argv[pos]
    return v


class Out:
    def __init__(self, report):
        self.lines = []
        self.report = report

    def put(self, line):
        print(line)
        sys.stdout.flush()
        self.lines.append(line)

    def finish(self, code):
        if self.report:
            try:
                d = os.path.dirname(os.path.abspath(self.report))
                os.makedirs(d, exist_ok=True)
                with open(self.report, "w") as f:
                    f.write("\n".join(self.lines) + "\n")
            except Exception as e:  # a report that cannot be written is an error
                print("ERROR cannot write report %s: %s" % (self.report, e))
                code = 2
        sys.exit(code)


def um(box, dbu):
    return "(%.3f,%.3f)-(%.3f,%.3f)" % (box.left * dbu, box.bottom * dbu,
                                        box.right * dbu, box.top * dbu)


def region(layout, cell, name):
    ln, dt = LAYERS[name]
    idx = layout.find_layer(ln, dt)
    if idx is None:
        return pya.Region()
    r = pya.Region(cell.begin_shapes_rec(idx))
    r.merge()
    return r


def side_parts(ring_poly, hole_poly):
    """The four sides of a ring polygon around one of its holes: {side: Region}."""
    B = ring_poly.bbox()
    H = hole_poly.bbox()
    strips = {
        "b": pya.Box(H.left, B.bottom, H.right, H.bottom),
        "t": pya.Box(H.left, H.top, H.right, B.top),
        "l": pya.Box(B.left, H.bottom, H.left, H.top),
        "r": pya.Box(H.right, H.bottom, B.right, H.top),
    }
    ring = pya.Region(ring_poly)
    hole = pya.Region(hole_poly)
    out = {}
    for s, box in strips.items():
        if box.width() <= 0 or box.height() <= 0:
            out[s] = pya.Region()
            continue
        part = (ring & pya.Region(box))
        part.merge()
        # only the pieces that touch the hole's edge
        out[s] = part.interacting(hole.sized(1))
    return out


def side_contacted(part, L):
    """True when the side's tap carries licon, li, mcon and metal1 stacked."""
    if part.is_empty():
        return False, "no tap"
    box = pya.Region(part.bbox())
    lic = L["licon"] & part
    if lic.is_empty():
        return False, "no licon"
    li = (L["li"] & box).interacting(lic)
    if li.is_empty():
        return False, "no li on its licon"
    mc = (L["mcon"] & box).interacting(li)
    if mc.is_empty():
        return False, "no mcon on its li"
    m1 = (L["met1"] & box).interacting(mc)
    if m1.is_empty():
        return False, "no metal1 on its mcon"
    return True, ""


def mim_dummy_ring(L, out):
    """Place of the MiM-array dummy-ring check (not built: a later part of
    Milestone 1). Prints what it would judge; never changes the verdict."""
    n = L["capm"].count()
    out.put("NOTBUILT mim-dummy-ring: the dummy-ring check of MiM arrays is not built "
            "(capm shapes in the layout: %d, not judged)" % n)


def check(gds, top, out):
    """Returns the exit code: 0 all devices pass, 1 a device fails, 2 error."""
    out.put("# ringcheck gds %s top %s" % (gds, top))
    if not gds or not top:
        out.put("ERROR usage: -rd gds=FILE -rd top=CELL [-rd report=OUT]")
        return 2
    if not os.path.isfile(gds):
        out.put("ERROR no GDS file %s" % gds)
        return 2
    if os.path.getsize(gds) == 0:
        out.put("ERROR empty GDS file %s" % gds)
        return 2
    layout = pya.Layout()
    try:
        layout.read(gds)
    except Exception as e:
        out.put("ERROR cannot read GDS %s: %s" % (gds, str(e).splitlines()[0] if str(e) else type(e).__name__))
        return 2
    cell = layout.cell(top)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())[:10]
        out.put("ERROR no cell %s in %s (cells: %s)" % (top, gds, " ".join(names) or "none"))
        return 2
    dbu = layout.dbu
    L = {k: region(layout, cell, k) for k in LAYERS}
    gates = L["poly"] & L["diff"]
    ptap = (L["tap"] & L["psdm"]) - L["nwell"]
    ntap = L["tap"] & L["nsdm"] & L["nwell"]
    rings = {"p": list(ptap.each_merged()), "n": list(ntap.each_merged())}
    devices = [p for p in L["diff"].each_merged() if not gates.interacting(pya.Region(p)).is_empty()]
    devices.sort(key=lambda p: (p.bbox().bottom, p.bbox().left))
    nfail = 0
    for i, dpoly in enumerate(devices, 1):
        D = pya.Region(dpoly)
        g = gates & D
        ng = g.count()
        reasons = []
        n_impl = (g - L["nsdm"]).is_empty() and (g & L["psdm"]).is_empty()
        p_impl = (g - L["psdm"]).is_empty() and (g & L["nsdm"]).is_empty()
        in_nw = (g - L["nwell"]).is_empty()
        out_nw = (g & L["nwell"]).is_empty()
        if n_impl:
            dtype, kind = "nmos", "p"
            if not out_nw:
                reasons.append("NMOS gate (nsdm) inside nwell")
        elif p_impl:
            dtype, kind = "pmos", "n"
            if not in_nw:
                reasons.append("PMOS gate (psdm) not wholly inside nwell")
        else:
            dtype, kind = "mos?", None
            reasons.append("device type undecided (gate not wholly under one of nsdm, psdm)")
        hv = "hvi" if (g - L["hvi"]).is_empty() else "no-hvi"
        found = ""
        if kind:
            closed = []
            for rp in rings[kind]:
                for h in range(rp.holes()):
                    hole = pya.Polygon(list(rp.each_point_hole(h)))
                    if (D - pya.Region(hole)).is_empty():
                        closed.append((rp, hole))
            if not closed:
                other = "n" if kind == "p" else "p"
                wrong = any((D - pya.Region(pya.Polygon(list(rp.each_point_hole(h))))).is_empty()
                            for rp in rings[other] for h in range(rp.holes()))
                msg = "no closed %s-tap ring encloses the diffusion" % kind
                if wrong:
                    msg += " (a closed %s-tap ring of the wrong kind does)" % other
                elif rings[kind]:
                    msg += " (%d %s-tap polygon(s) in the layout, none with a hole around it)" % (len(rings[kind]), kind)
                reasons.append(msg)
            else:
                best = None
                for rp, hole in closed:
                    parts = side_parts(rp, hole)
                    bad = []
                    for s in SIDES:
                        ok, why = side_contacted(parts[s], L)
                        if not ok:
                            bad.append("%s: %s" % (s, why))
                    if not bad:
                        best = (rp, [])
                        break
                    if best is None or len(bad) < len(best[1]):
                        best = (rp, bad)
                rp, bad = best
                if bad:
                    reasons.append("closed %s-tap ring %s not contacted on side(s) %s"
                                   % (kind, um(rp.bbox(), dbu), "; ".join(bad)))
                else:
                    found = "closed %s-tap ring %s contacted on b t l r" % (kind, um(rp.bbox(), dbu))
        verdict = "FAIL" if reasons else "PASS"
        if reasons:
            nfail += 1
        out.put("DEVICE %d %s %s diff %s gates %d %s: %s"
                % (i, verdict, dtype, um(dpoly.bbox(), dbu), ng, hv,
                   "; ".join(reasons) if reasons else found))
    mim_dummy_ring(L, out)
    if not devices:
        out.put("ERROR no MOS device (poly AND diff) in %s of %s" % (top, gds))
        return 2
    return 1 if nfail else 0


def main():
    gds = arg("gds", 1)
    top = arg("top", 2)
    report = arg("report", 3)
    out = Out(report)
    try:
        code = check(gds, top, out)
    except SystemExit:
        raise
    except Exception as e:
        out.put("ERROR ringcheck crashed: %s: %s" % (type(e).__name__, e))
        code = 2
    word = {0: "PASS", 1: "FAIL"}.get(code, "ERROR")
    nd = sum(1 for l in out.lines if l.startswith("DEVICE "))
    npass = sum(1 for l in out.lines if l.startswith("DEVICE ") and l.split()[2] == "PASS")
    out.put("SUMMARY %s devices %d pass %d fail %d" % (word, nd, npass, nd - npass))
    out.finish(code)


main()
