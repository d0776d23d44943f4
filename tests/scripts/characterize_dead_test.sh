#!/usr/bin/env bash
# ubtau characterize with two workers whose ngspice ends at its fifth run: the cell fails naming deck and point, and writes nothing
set -uo pipefail
root=$1
ubtau=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0
fail() { echo "FAIL: $*"; status=1; }

mkdir -p "$work/project/cells"
cp "$root/tests/cases/templates/sg13g2_dfrbp_1.lib" "$work/project/cells/"
ln -s "$root/decks" "$work/project/decks"

# the first runs of each worker are the output stage's capacitance ramps
UBTAU_NGSPICE_RUNS=5 "$ubtau" characterize --cell sg13g2_dfrbp_1 --corner tt --root "$work/project" \
  --run-folder "$work/run" --output "$work/lib/sg13g2_dfrbp_1.lib" --workers 2 \
  --ngspice "$root/tests/scripts/ngspice_until" 2> "$work/stderr"
code=$?
[ "$code" -eq 1 ] || fail "exit status $code, not 1"
grep -Eq "/run/w[01]/stage_capacitance\.sp at (gate|pin) held at [-0-9.e]+ V: ngspice in .* ended before" "$work/stderr" ||
  fail "no deck and point in the message: $(tail -n 3 "$work/stderr")"
[ ! -e "$work/lib/sg13g2_dfrbp_1.lib" ] || fail "a library was written"
[ ! -e "$work/lib/sg13g2_dfrbp_1.stage" ] || fail "a stage file was written"
grep -q "transients, .* CPU s" "$work/stderr" && fail "cost lines of a failed cell"

# a program that is not there fails before any run
"$ubtau" characterize --cell sg13g2_dfrbp_1 --corner tt --root "$work/project" --run-folder "$work/run-missing" \
  --output "$work/lib/missing.lib" --ngspice "$work/no-such-ngspice" 2> "$work/missing" &&
  fail "a missing ngspice passed"
[ ! -e "$work/lib/missing.lib" ] || fail "a library was written without ngspice"

[ "$status" -eq 0 ] && echo "characterize dead session: pass"
exit "$status"
