#!/bin/sh
# Deskim flow: KLayout DRC of build/layout/tah.gds with the kit's deck
# ($PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc).
# Run from the repository root after flow/layout.tcl:
#   sh flow/drc_klayout.sh [GDS [LYRDB]]
# (defaults build/layout/tah.gds and build/drc/klayout.lyrdb; the log and
# the summary go beside the LYRDB).
# The deck checks nothing unless its rule groups are switched on, so feol,
# beol and offgrid are passed as 1 (seal/floating_met stay off).
# Writes build/drc/klayout.lyrdb (the deck's report), build/drc/klayout.log,
# build/drc/klayout_count.py (the summariser) and build/drc/klayout.rpt:
#   deck <path>
#   groups feol=1 beol=1 offgrid=1
#   categories <N>                 rule categories the deck checked
#   category <name>                one line each
#   violations <N>                 items in the report
#   rule <count> <name>            one line per rule with items
# Exit status 0 when violations is 0 and categories > 0, 1 otherwise.
set -u
: "${PDK_ROOT:?set PDK_ROOT}"
deck="$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
root=$(pwd)
abspath() { case "$1" in /*) echo "$1" ;; *) echo "$root/$1" ;; esac; }
gds=$(abspath "${1:-build/layout/tah.gds}")
lyrdb=$(abspath "${2:-build/drc/klayout.lyrdb}")
out=$(dirname "$lyrdb")
[ -f "$gds" ] || { echo "flow/drc_klayout.sh: no $gds (run flow/layout.tcl first)" >&2; exit 2; }
mkdir -p "$out"
rm -f "$lyrdb" "$out/klayout.rpt"
# paths are absolute: the deck resolves relative ones against the GDS
klayout -b -r "$deck" \
    -rd input="$gds" -rd top_cell=tah \
    -rd report="$lyrdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 \
    -rd thr="${DESKIM_THREADS:-4}" > "$out/klayout.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -f "$lyrdb" ]; then
    echo "flow/drc_klayout.sh: klayout failed (rc $rc), see $out/klayout.log" >&2
    exit 2
fi
# summarise the report database with KLayout itself
cat > "$out/klayout_count.py" <<'PY'
import pya
db = pya.ReportDatabase("")
db.load(lyrdb)
cats = []
def walk(cs, prefix=""):
    for c in cs:
        cats.append(c)
        walk(c.each_sub_category(), prefix + c.name() + ".")
walk(db.each_category())
total = 0
per = {}
for it in db.each_item():
    total += 1
    name = db.category_by_id(it.category_id()).name()
    per[name] = per.get(name, 0) + 1
with open(rpt, "w") as f:
    f.write("deck %s\n" % deck)
    f.write("groups feol=1 beol=1 offgrid=1\n")
    f.write("categories %d\n" % len(cats))
    for c in cats:
        f.write("category %s\n" % c.name())
    f.write("violations %d\n" % total)
    for k in sorted(per):
        f.write("rule %d %s\n" % (per[k], k))
PY
klayout -b -r "$out/klayout_count.py" -rd lyrdb="$lyrdb" \
    -rd rpt="$out/klayout.rpt" -rd deck="$deck" >> "$out/klayout.log" 2>&1 || {
    echo "flow/drc_klayout.sh: could not read $lyrdb" >&2; exit 2; }
ncat=$(sed -n 's/^categories //p' "$out/klayout.rpt")
nvio=$(sed -n 's/^violations //p' "$out/klayout.rpt")
echo "klayout drc (feol beol offgrid): $nvio violations in $ncat rule categories (report $out/klayout.rpt)"
grep '^rule ' "$out/klayout.rpt"
[ "$nvio" = 0 ] && [ "${ncat:-0}" -gt 0 ]
