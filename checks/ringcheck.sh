#!/bin/sh
# Deskim ring check of one GDS: every MOS device inside a closed, contacted guard
# ring of the matching kind (the definitions are in checks/ringcheck.py).
#   sh checks/ringcheck.sh GDS TOP [REPORT]      (default REPORT build/ring/TOP.txt)
# Deletes the old REPORT, runs checks/ringcheck.py (time-out DESKIM_RING_TIMEOUT
# seconds, default 300), prints its lines, then judges the report with
# checks/ringread.tcl: the line "ringcheck: PASS|FAIL|ERROR", then its messages.
# The script runs in $PYTHON_EXE when that Python has the klayout module (0.5 s),
# else inside klayout: klayout -b -r checks/ringcheck.py -rd gds= -rd top= -rd report=
# (about 4 s of start-up); both give the same lines and exit status.
# Exit status 0 PASS, 1 FAIL, 2 ERROR (missing or garbled GDS, no such top cell,
# no device, klayout failure or time-out, a cut or unparsed report).
set -u
if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: sh checks/ringcheck.sh GDS TOP [REPORT]" >&2
    echo "ringcheck: ERROR"
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
gds=$1
top=$2
report=${3:-build/ring/$top.txt}
mkdir -p "$(dirname "$report")" || { echo "ringcheck: ERROR"; exit 2; }
rm -f "$report"
t=${DESKIM_RING_TIMEOUT:-300}
if [ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c "import klayout.db" 2>/dev/null; then
    timeout "$t" "$PYTHON_EXE" "$here/ringcheck.py" "$gds" "$top" "$report"
else
    timeout "$t" klayout -b -r "$here/ringcheck.py" -rd gds="$gds" -rd top="$top" -rd report="$report"
fi
rc=$?
tclsh "$here/ringread.tcl" "$report" "$rc"
