#!/usr/bin/env bash
# Remakes the KLayout report cases of tests/20_readers.test with the kit's deck:
#   clean.rdb.xml     clean layout, deck run with feol, beol and offgrid on
#   m1space.rdb.xml   one m1.2 spacing violation, all groups on
#   nogroups.rdb.xml  clean layout, deck run without the group switches (checks nothing)
#   feolonly.rdb.xml  clean layout, feol on only
set -euo pipefail
cd "$(dirname "$0")"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
(cd "$tmp" && "$PYTHON_EXE" "$OLDPWD/make_rdb.py")
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
# The deck writes its own path into the report; it is kept as $PDK_ROOT, not this machine's folder.
run() { klayout -b -r "$deck" -rd input="$tmp/$1.gds" -rd report="$PWD/$2" -rd thr=1 "${@:3}" > "$tmp/$2.log" 2>&1; }
run clean clean.rdb.xml -rd feol=1 -rd beol=1 -rd offgrid=1
run m1space m1space.rdb.xml -rd feol=1 -rd beol=1 -rd offgrid=1
run clean nogroups.rdb.xml
run clean feolonly.rdb.xml -rd feol=1
sed -i "s|$PDK_ROOT|\$PDK_ROOT|g" clean.rdb.xml m1space.rdb.xml nogroups.rdb.xml feolonly.rdb.xml
