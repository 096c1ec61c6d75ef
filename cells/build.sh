#!/bin/sh
set -u
cd "$(dirname "$0")/.." || exit 1
root=$(pwd)

cell=${1:?usage: cells/build.sh CELL}
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
scratch=build/magic/$cell
log=$scratch/magic.log

# lock of this cell
if ! command -v flock >/dev/null; then
    echo "glean: $cell: flock is missing" >&2
    exit 1
fi
mkdir -p build/magic build/gds build/lef || exit 1
exec 9>"build/magic/$cell.lock" || exit 1
if ! flock -n 9; then
    echo "glean: another build of $cell is running; build/magic/$cell.lock is held" >&2
    exit 1
fi

# fresh targets and scratch folder
rm -f "build/gds/$cell.gds" "build/lef/$cell.lef"
rm -rf "$scratch"
mkdir -p "$scratch" || exit 1

status=0
(cd "$scratch" && exec magic -dnull -noconsole -rcfile "$rcfile" \
    "$root/cells/draw.tcl" "$root/cells/$cell/$cell.tcl") >"$log" 2>&1 || status=$?

# Magic prints many of its errors and still exits 0, so any line after start-up that a clean
# run does not print fails the build. The driver lists every CIF feedback entry, and only the
# THKOX entry "parent and child disagree" is let through: the up-shifter's hierarchy gives it,
# and the kit DRC judges the flattened GDS.
unexpected=$(sed -n '/ from command line\.$/,$p' "$log" | sed 1d | grep -v -E \
    -e '^   Generating output for cell [A-Za-z0-9_]+$' \
    -e '^Generating LEF output .* for cell [A-Za-z0-9_]+:$' \
    -e '^Diagnostic:  ' \
    -e '^[0-9]+ problems occurred\.  See feedback entries\.$' \
    -e '^Feedback #[0-9]+: CIF error in cell [A-Za-z0-9_]+, layer THKOX: parent and child disagree on CIF$')
if [ "$status" -ne 0 ] || [ -n "$unexpected" ]; then
    if [ -n "$unexpected" ]; then
        printf '%s\n' "$unexpected" | grep -v '^    ' | head -n 10 >&2
    else
        tail -n 5 "$log" >&2
    fi
    if [ "$status" -ne 0 ]; then
        echo "glean: $cell: Magic exited with status $status; its log is $log" >&2
    else
        echo "glean: $cell: Magic reported the errors above; its log is $log" >&2
    fi
    exit 1
fi

for kind in gds lef; do
    if [ ! -s "$scratch/$cell.$kind" ]; then
        echo "glean: $cell: Magic wrote no $kind file; its log is $log" >&2
        exit 1
    fi
done
mv "$scratch/$cell.gds" build/gds/ && mv "$scratch/$cell.lef" build/lef/
