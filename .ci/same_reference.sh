#!/bin/sh
# Deskim CI: the committed copy of a reference document must be the document itself.
#   sh .ci/same_reference.sh COPY REFERENCE
# (.ci/run: tests/fixtures/deskim-requirements.md against
# ../shared/reference/deskim-requirements.md). Byte for byte with cmp; exit 0 when the
# two are the same, 1 with a message naming both when they differ or either is missing.
set -u
[ $# -eq 2 ] || { echo "usage: sh .ci/same_reference.sh COPY REFERENCE" >&2; exit 2; }
copy=$1
ref=$2
if [ ! -f "$ref" ]; then
    echo "ci: reference $ref is missing: cannot check the copy $copy"
    exit 1
fi
if [ ! -f "$copy" ]; then
    echo "ci: copy $copy is missing (cp $ref $copy)"
    exit 1
fi
if ! cmp -s "$copy" "$ref"; then
    echo "ci: $copy differs from $ref (copy it again with cp and commit)"
    exit 1
fi
echo "ci: $copy is the same as $ref"
exit 0
