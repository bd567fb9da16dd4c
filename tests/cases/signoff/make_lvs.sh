#!/usr/bin/env bash
# Remakes the netgen -json cases of tests/20_readers.test with the kit's setup:
#   lvs_pass.json   lvs_a vs lvs_a2 (same circuit)
#   lvs_prop.json   lvs_a vs lvs_w  (one W 5 % off: "match uniquely" with a property error)
#   lvs_net.json    lvs_a vs lvs_net (one gate on another net)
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
