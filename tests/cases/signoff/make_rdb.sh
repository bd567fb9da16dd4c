#!/usr/bin/env bash
# Remakes the KLayout report cases of tests/20_readers.test with the kit's deck:
#   clean.rdb.xml     clean layout, all five rule groups on (feol, beol, offgrid, seal,
#                     floating_met), as flow/drc_klayout.sh runs the deck
#   m1space.rdb.xml   one m1.2 spacing violation, all five groups on
#   nogroups.rdb.xml  clean layout, deck run without the group switches (checks nothing)
#   feolonly.rdb.xml  clean layout, feol on only
#   nofloat.rdb.xml   clean layout, four groups on and floating_met off
# Density stays off in every case, as in the flow (its rules are for a finished tile).
set -euo pipefail
cd "$(dirname "$0")"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
(cd "$tmp" && "$PYTHON_EXE" "$OLDPWD/make_rdb.py")
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
# The deck writes its own path into the report; it is kept as $PDK_ROOT, not this machine's folder.
run() { klayout -b -r "$deck" -rd input="$tmp/$1.gds" -rd report="$PWD/$2" -rd thr=1 "${@:3}" > "$tmp/$2.log" 2>&1; }
all5=(-rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=1 -rd floating_met=1)
run clean clean.rdb.xml "${all5[@]}"
run m1space m1space.rdb.xml "${all5[@]}"
run clean nogroups.rdb.xml
run clean feolonly.rdb.xml -rd feol=1
run clean nofloat.rdb.xml -rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=1
sed -i "s|$PDK_ROOT|\$PDK_ROOT|g" clean.rdb.xml m1space.rdb.xml nogroups.rdb.xml feolonly.rdb.xml nofloat.rdb.xml
