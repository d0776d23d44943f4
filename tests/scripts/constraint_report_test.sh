#!/usr/bin/env bash
# scripts/constraint-report on a made-up constraint_check for both flip-flops
set -uo pipefail
root=$1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0
fail() { echo "FAIL: $*"; status=1; }

# The made-up bench writes a summary row and the count of its cell; a file CELL.txt in the control
# folder replaces what it prints, CELL.nosummary stops it writing the summary (it says why on stderr),
# CELL.code sets its exit.
cat > "$work/bench" <<'EOF'
#!/usr/bin/env bash
control=$(dirname "$0")/control
while [ $# -gt 0 ]; do
  case "$1" in
    --cell) cell=$2; shift ;;
    --corners) corner=$2; shift ;;
    --summary) summary=$2; shift ;;
  esac
  shift
done
if [ -f "$control/$cell.nosummary" ]; then
  echo "$cell: cannot open the library" >&2
else
  printf '| corner | table |\n|---|---|\n| %s | %s D/hold_rising/fall_constraint |\n' "$corner" "$cell" > "$summary"
fi
if [ -f "$control/$cell.txt" ]; then
  cat "$control/$cell.txt"
else
  echo "$corner D/hold_rising/fall_constraint at 0.0186 / 0.08085: table -20.00 ps, within the bound"
  echo "0 of 1 points past 5% or 2 ps"
  echo "constraint_template: the grid study's rule adds index_1 ( ), index_2 ( )"
fi
exit "$(cat "$control/$cell.code" 2>/dev/null || echo 0)"
EOF
chmod +x "$work/bench"
mkdir -p "$work/control"

report() {
  rm -f "$work/constraint.md"
  "$root/scripts/constraint-report" --bench "$work/bench" --run-folder "$work/run" --lib-folder "$work" \
    --output "$work/constraint.md" > "$work/out.txt" 2>&1
}
reset() { rm -f "$work/control/"*; }

# both cells, each in a section of its own with a row and a count of each corner
report || fail "the report of two cells failed: $(cat "$work/out.txt")"
for cell in sg13g2_dfrbp_1 sg13g2_dfrbp_2; do
  grep -q "^## $cell" "$work/constraint.md" || fail "no section of $cell"
  for corner in tt ss ff; do
    grep -q "| $corner | $cell D/hold_rising/fall_constraint |" "$work/constraint.md" || fail "no $corner row of $cell"
  done
done
[ "$(grep -c ': exit 0 in .* minutes, 0 of 1 points past the bound' "$work/constraint.md")" = 6 ] ||
  fail "the counts are not all given"

# the same read from logs of runs made before, each ending in its exit code
reset
mkdir -p "$work/logs"
for cell in sg13g2_dfrbp_1 sg13g2_dfrbp_2; do
  for corner in tt ss ff; do
    { "$work/bench" --cell $cell --corners $corner --summary "$work/logs/$cell.$corner.md"; echo "exit $?"; } \
      > "$work/logs/$cell.$corner.log"
  done
done
logs() {
  rm -f "$work/constraint.md"
  "$root/scripts/constraint-report" --logs "$work/logs" --made-by "bench --cell CELL" --lib-folder "$work" \
    --output "$work/constraint.md" > "$work/out.txt" 2>&1
}
logs || fail "the report from logs failed: $(cat "$work/out.txt")"
grep -q "made outside it, each \`bench --cell CELL\`" "$work/constraint.md" || fail "the report does not say how the runs were made"
[ "$(grep -c ': exit 0, 0 of 1 points past the bound' "$work/constraint.md")" = 6 ] || fail "the counts from logs are not all given"
sed -i '$d' "$work/logs/sg13g2_dfrbp_2.ss.log"
if logs; then fail "a log without its exit passed"; fi
echo "exit 1" >> "$work/logs/sg13g2_dfrbp_2.ss.log"
if logs; then fail "a log that exited 1 passed"; fi
rm "$work/logs/sg13g2_dfrbp_1.ff.md"
if logs; then fail "a log without its summary passed"; fi
if "$root/scripts/constraint-report" --logs "$work/logs" --output "$work/constraint.md" > /dev/null 2>&1; then
  fail "--logs without --made-by passed"
fi

# a bench that exits 1 (a miss not listed) writes the report and fails it
reset; echo 1 > "$work/control/sg13g2_dfrbp_2.code"
if report; then fail "a failing bench passed"; fi
[ -f "$work/constraint.md" ] || fail "no report when a bench failed"
grep -q ": exit 1 in" "$work/constraint.md" || fail "the exit of the failing bench is not given"

# no summary, no count line, or a count line of another form: no report
reset; touch "$work/control/sg13g2_dfrbp_1.nosummary"
if report; then fail "a bench without a summary passed"; fi
[ -f "$work/constraint.md" ] && fail "a report was written without a summary"
grep -q "sg13g2_dfrbp_1: cannot open the library" "$work/out.txt" || fail "the bench's own reason is not given"
reset; echo "tt D/hold_rising/fall_constraint at 0.0186 / 0.08085: table -20.00 ps, within the bound" \
  > "$work/control/sg13g2_dfrbp_2.txt"
if report; then fail "a bench without a count passed"; fi
reset; echo "0 of many points past 5% or 2 ps" > "$work/control/sg13g2_dfrbp_1.txt"
if report; then fail "a garbled count passed"; fi

# a missing bench
reset
if "$root/scripts/constraint-report" --bench "$work/none" --run-folder "$work/run" --lib-folder "$work" \
    --output "$work/constraint.md" > "$work/out.txt" 2>&1; then fail "a missing bench passed"; fi

[ $status = 0 ] && echo "constraint-report: all cases pass"
exit $status
