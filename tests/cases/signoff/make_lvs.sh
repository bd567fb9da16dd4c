#!/usr/bin/env bash
# Remakes the netgen -json cases of tests/20_readers.test with the kit's setup:
#   lvs_pass.json   lvs_a vs lvs_a2 (same circuit)
#   lvs_prop.json   lvs_a vs lvs_w  (one W 5 % off: "match uniquely" with a property error)
#   lvs_net.json    lvs_a vs lvs_net (one gate on another net)
# and, through the positional wrapper of flow/lvs.sh (subckt top_pos p1..p4 with one
# instance of top), as the flow compares the track-and-hold:
#   lvs_short.json  lvs_a vs lvs_short (nets a and c shorted)
#   lvs_open.json   lvs_a vs lvs_open  (net c cut open)
#   lvs_extra.json  lvs_a vs lvs_extra (one pfet more)
# In these three netgen writes no 'pins' entry for the pair `top`, which does not
# match (it flattens top into top_pos and compares that).
set -euo pipefail
cd "$(dirname "$0")"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
run() {
    netgen -batch lvs "lvs_a.spice top" "$1 top" "$setup" "$tmp/$2.out" -json > "$tmp/$2.log" 2>&1
    cp "$tmp/$2.json" "$2.json"
}
run lvs_a2.spice lvs_pass
run lvs_w.spice lvs_prop
run lvs_net.spice lvs_net
wrap() {
    cat "$1"
    printf '\n.subckt top_pos p1 p2 p3 p4\nXpos p1 p2 p3 p4 top\n.ends top_pos\n'
}
runpos() {
    wrap lvs_a.spice > "$tmp/a_pos.spice"
    wrap "$1" > "$tmp/b_pos.spice"
    netgen -batch lvs "$tmp/a_pos.spice top_pos" "$tmp/b_pos.spice top_pos" "$setup" \
        "$tmp/$2.out" -json > "$tmp/$2.log" 2>&1
    cp "$tmp/$2.json" "$2.json"
}
runpos lvs_short.spice lvs_short
runpos lvs_open.spice lvs_open
runpos lvs_extra.spice lvs_extra
