#!/bin/sh
# Deskim flow: LVS of the tah layout against cells/tah.spice.
# Run from the repository root after flow/layout.tcl:
#   sh flow/lvs.sh [SCHEMATIC]          (default cells/tah.spice)
# 0. Deletes the reports of the last run (build/lvs/tah_lvs.spice, tah.out, tah.json,
#    the wrapped netlists) and checks the kit's files ($PDK_ROOT/$PDK, PDK default sky130A).
# 1. Magic (flow/extract_lvs.tcl) extracts build/layout/tah.mag
#    (extract all; ext2spice lvs; ext2spice) into build/lvs/tah_lvs.spice.
# 2. Each netlist gets the same positional wrapper, subckt tah_pos p1..p5 with
#    one instance of tah on p1..p5 in order: netgen matches pins by name, so two
#    ports swapped in a .subckt line pass a plain comparison of tah; through the
#    wrapper they connect p1..p5 to other nets and the comparison of tah_pos fails.
# 3. netgen compares "layout_pos.spice tah_pos" with "schematic_pos.spice tah_pos"
#    with the kit's setup file: build/lvs/tah.out and build/lvs/tah.json.
# 4. checks/gate.tcl judges the JSON (never netgen's "match uniquely" line) and
#    the port order of the two .subckt lines. The two readers run also when a step
#    before them failed, and then say ERROR (their reports are missing). With
#    $DESKIM_GATES set (the Makefile), their verdicts also go to
#    $DESKIM_GATES/lvs.verdict and port-order.verdict.
# Exit 0 only when both pass; 2 when a step failed before the readers.
set -u
: "${PDK_ROOT:?set PDK_ROOT}"
kit="${PDK:-sky130A}"
root=$(pwd)
out="$root/build/lvs"
schem="${1:-$root/cells/tah.spice}"
rcfile="$PDK_ROOT/$kit/libs.tech/magic/$kit.magicrc"
setup="$PDK_ROOT/$kit/libs.tech/netgen/${kit}_setup.tcl"
[ -f "$root/cells/tah.spice" ] || { echo "flow/lvs.sh: run from the repository root" >&2; exit 2; }
mkdir -p "$out"
rm -f "$out/tah_lvs.spice" "$out/tah.out" "$out/tah.json" "$out"/*_pos.spice
gate() {
    if [ -n "${DESKIM_GATES:-}" ]; then
        tclsh "$root/checks/gate.tcl" -gates "$DESKIM_GATES" "$@"
    else
        tclsh "$root/checks/gate.tcl" "$@"
    fi
}
readers() {
    rc=0
    gate lvs "$out/tah.json" tah_pos || rc=1
    gate port-order "$out/tah_lvs.spice" "$schem" tah || rc=1
    return $rc
}
fail() { echo "flow/lvs.sh: $1" >&2; readers; exit 2; }
for f in "$rcfile" "$setup"; do
    [ -f "$f" ] || fail "no file $f of the kit $kit"
done
[ -f "$root/build/layout/tah.mag" ] || fail "no build/layout/tah.mag (run flow/layout.tcl first)"
[ -f "$schem" ] || fail "no schematic $schem"
magic -dnull -noconsole -rcfile "$rcfile" "$root/flow/extract_lvs.tcl" > "$out/extract.log" 2>&1
[ -s "$out/tah_lvs.spice" ] || fail "extraction failed, see $out/extract.log"
wrap() {
    cat "$1"
    printf '\n.subckt tah_pos p1 p2 p3 p4 p5\nXpos p1 p2 p3 p4 p5 tah\n.ends tah_pos\n'
}
wrap "$out/tah_lvs.spice" > "$out/layout_pos.spice"
wrap "$schem" > "$out/schematic_pos.spice"
netgen -batch lvs "$out/layout_pos.spice tah_pos" "$out/schematic_pos.spice tah_pos" \
    "$setup" "$out/tah.out" -json > "$out/netgen.log" 2>&1
[ -s "$out/tah.json" ] || fail "netgen wrote no JSON, see $out/netgen.log"
readers
