#!/usr/bin/env bash
# scripts/stage-report on a made-up stage_replay and made-up .stage files of both flip-flops
set -uo pipefail
root=$1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0
fail() { echo "FAIL: $*"; status=1; }

# stage files with what the report reads: one output, its grid and both capacitances
for corner in tt ss ff; do
  mkdir -p "$work/lib/$corner"
  for cell in sg13g2_dfrbp_1 sg13g2_dfrbp_2; do
    printf 'output Q\ngrid_error 0.0025\ntable current 31 31\ntable drain_capacitance 16 16\n' \
      > "$work/lib/$corner/$cell.stage"
    printf 'table gate_drain_capacitance constant 0.61\n' >> "$work/lib/$corner/$cell.stage"
  done
done

# The made-up replay prints one grid point and one cell middle, with a delay of its own for each
# cell, and a listed miss for every row of the pending list that names its cell and corner. A file
# CELL-CORNER.txt in the control folder replaces its text, and CELL-CORNER.code its exit code.
cat > "$work/replay" <<'EOF'
#!/usr/bin/env bash
control=$(dirname "$0")/control
while [ $# -gt 0 ]; do
  case "$1" in
    --cell) cell=$2; shift ;;
    --corner) corner=$2; shift ;;
    --pending) pending=$2; shift ;;
  esac
  shift
done
if [ -f "$control/$cell-$corner.txt" ]; then
  cat "$control/$cell-$corner.txt"
else
  delay=$([ "$cell" = sg13g2_dfrbp_2 ] && echo 201.234 || echo 178.927)
  echo "CLK-Q rise at_0_0 (18.6 ps, 1.00 fF) D=0>D=1: cell $delay / 19.274 ps, raw gate 178.938 / 19.217 ps, rebuilt gate 178.934 / 19.210 ps, error 0.0027% / 0.0348%"
  echo "CLK-Q fall between_0_0 (42.4 ps, 1.95 fF) D=1>D=0: cell $delay / 12.252 ps, raw gate 119.953 / 12.225 ps, rebuilt gate 119.262 / 12.395 ps, error 0.5763% / 1.3954%"
  echo "replay_error 0.000348 (slew of CLK-Q rise in D=0>D=1 at 0,0)"
  echo "between_error 0.013954 (slew of CLK-Q fall in D=1>D=0 at 0,0)"
  echo "raw_gate_against_cell 0.00296"
  echo "points 1 at the grid, 1 between, limits 0.005 and 0.015"
  if [ -n "${pending:-}" ]; then
    grep -o "^misses:$cell/[^ ]*-$corner\b" "$pending" | sed 's/^/listed miss /'
  fi
fi
exit "$(cat "$control/$cell-$corner.code" 2>/dev/null || echo 0)"
EOF
chmod +x "$work/replay"
mkdir -p "$work/control"

report() {
  rm -f "$work/stage.md"
  "$root/scripts/stage-report" --replay "$work/replay" --lib "$work/lib" --run-folder "$work/run" --jobs 2 \
    --output "$work/stage.md" "$@" > "$work/out.txt" 2>&1
}
reset() { rm -f "$work/control/"*; }

# both cells, each in a section of its own with its own rows
report || fail "a clean run was refused: $(cat "$work/out.txt")"
for cell in sg13g2_dfrbp_1 sg13g2_dfrbp_2; do
  grep -q "^## $cell$" "$work/stage.md" || fail "no section of $cell"
done
section() { sed -n "/^## $1$/,/^## [^ ]*$/p" "$work/stage.md" | sed '1d;$d'; }
[ "$(section sg13g2_dfrbp_2 | grep -c '^| .* | 201.234 / ')" = 6 ] || fail "rows of sg13g2_dfrbp_2 in its section"
[ "$(section sg13g2_dfrbp_1 | grep -c '^| .* | 178.927 / ')" = 6 ] || fail "rows of sg13g2_dfrbp_1 in its section"
section sg13g2_dfrbp_1 | grep -q '201.234' && fail "a row of sg13g2_dfrbp_2 in the section of sg13g2_dfrbp_1"
section sg13g2_dfrbp_2 | grep -q "^| ss | 0.035% | 1.395% | 0.296% | holds |$" || fail "summary row of sg13g2_dfrbp_2"
section sg13g2_dfrbp_2 | grep -q "^| ff | [0-9]* | Q | 31 x 31 | 0.250% | table 16 x 16 | one value, 0.61 fF |$" ||
  fail "files row of sg13g2_dfrbp_2"
grep -q "^| tt | CLK-Q fall | between (0, 0) and (1, 1) | 42.4 | 1.95 | D=1>D=0 | " "$work/stage.md" ||
  fail "a cell middle row"
grep -q "^# Output stages of sg13g2_dfrbp_1 and sg13g2_dfrbp_2$" "$work/stage.md" || fail "title"

# the pending list goes to every run, and its rows are named under their own cell
printf 'misses:sg13g2_dfrbp_2/CLK-Q:fall:0:0/stage-between-slew-ss   made up\n' > "$work/pending"
report --pending "$work/pending" || fail "a run with a listed miss was refused: $(cat "$work/out.txt")"
section sg13g2_dfrbp_2 | grep -q '^Listed misses: `misses:sg13g2_dfrbp_2/CLK-Q:fall:0:0/stage-between-slew-ss`.$' ||
  fail "listed miss of sg13g2_dfrbp_2"
section sg13g2_dfrbp_2 | grep -q "^| ss | .* | holds with listed misses |$" || fail "verdict with a listed miss"
section sg13g2_dfrbp_1 | grep -q '^Listed misses: none.$' || fail "sg13g2_dfrbp_1 took the other cell's miss"

# a run that misses is written and ends the report with 1
echo 1 > "$work/control/sg13g2_dfrbp_2-ff.code"
report
[ $? = 1 ] || fail "a run that misses did not end the report with 1"
section sg13g2_dfrbp_2 | grep -q "^| ff | .* | misses |$" || fail "verdict of a run that misses"
reset

# a control text made from the replay's own, written aside first because the replay reads that file
control() {
  local cell=$1 corner=$2 edit=$3
  "$work/replay" --cell "$cell" --corner "$corner" | eval "$edit" > "$work/control.txt"
  mv "$work/control.txt" "$work/control/$cell-$corner.txt"
}

# a grid point just past its limit is named, one at the limit is not, and so are the replay's own verdicts
control sg13g2_dfrbp_2 tt "sed '1s/error 0.0027% \/ 0.0348%/error 0.0027% \/ 0.5001%/'"
control sg13g2_dfrbp_1 ss "sed '1s/error 0.0027% \/ 0.0348%/error 0.5000% \/ 0.0348%/'"
echo 1 > "$work/control/sg13g2_dfrbp_2-tt.code"
report
[ $? = 1 ] || fail "a grid point past its limit did not end the report with 1"
section sg13g2_dfrbp_2 | grep -q "^Grid points past their limit, which no pending row can cover: CLK-Q rise (0, 0) at tt in D=0>D=1 (0.0027% / 0.5001%).$" ||
  fail "the grid point past its limit is not named: $(section sg13g2_dfrbp_2 | grep -i 'grid points')"
section sg13g2_dfrbp_1 | grep -q "^Grid points past" && fail "a grid point at its limit was named"
reset
control sg13g2_dfrbp_1 ff cat
echo "past 1.5% and not in $work/pending: misses:sg13g2_dfrbp_1/CLK-Q:fall:0:0/stage-between-slew-ff" >> "$work/control/sg13g2_dfrbp_1-ff.txt"
echo "listed in $work/pending but within the limit or not run: misses:sg13g2_dfrbp_1/CLK-Q:rise:0:0/stage-between-delay-ff" >> "$work/control/sg13g2_dfrbp_1-ff.txt"
echo 1 > "$work/control/sg13g2_dfrbp_1-ff.code"
report
section sg13g2_dfrbp_1 | grep -q '^Cell middles past their limit and not listed: `misses:sg13g2_dfrbp_1/CLK-Q:fall:0:0/stage-between-slew-ff`.$' ||
  fail "an unlisted cell middle is not named"
section sg13g2_dfrbp_1 | grep -q '^Listed but within the limit or not run: `misses:sg13g2_dfrbp_1/CLK-Q:rise:0:0/stage-between-delay-ff`.$' ||
  fail "a stale row is not named"
section sg13g2_dfrbp_1 | grep -q "^| ff | .* | misses |$" || fail "verdict of a run with a stale row"
reset

# refusals: each names its cause and writes nothing
refused() {
  local what=$1 cause=$2
  shift 2
  report "$@" && fail "$what passed"
  [ -e "$work/stage.md" ] && fail "$what wrote a report"
  grep -q -- "$cause" "$work/out.txt" || fail "$what was refused for another cause: $(cat "$work/out.txt")"
  reset
}
control sg13g2_dfrbp_2 ss "sed '1s/ ps, raw gate / ps,  raw gate /'"
refused "a garbled replay line of sg13g2_dfrbp_2" "sg13g2_dfrbp_2/ss/replay.txt: a replay line is not in the expected form"
control sg13g2_dfrbp_1 tt "sed '1s/error 0.0027%/error 0.0027/'"
refused "a percent sign missing" "sg13g2_dfrbp_1/tt/replay.txt: a replay line is not"
control sg13g2_dfrbp_2 tt "grep -v ' ps, error '"
refused "a run with no replay line" "sg13g2_dfrbp_2/tt/replay.txt: a replay line is not"
control sg13g2_dfrbp_2 ff cat
echo "between_error 0.001 (again)" >> "$work/control/sg13g2_dfrbp_2-ff.txt"
refused "a figure printed twice" "sg13g2_dfrbp_2/ff/replay.txt: between_error printed 2 times"
control sg13g2_dfrbp_2 ss "sed 's/, limits 0.005 and/, limit 0.005 and/'"
refused "a garbled limits line" "sg13g2_dfrbp_2/ss/replay.txt: the limits line printed 0 times"
control sg13g2_dfrbp_1 ss "grep -v '^raw_gate_against_cell'"
refused "a missing figure" "sg13g2_dfrbp_1/ss/replay.txt: raw_gate_against_cell printed 0 times"
echo 2 > "$work/control/sg13g2_dfrbp_2-tt.code"
refused "a replay that ends with 2" "--cell sg13g2_dfrbp_2 --corner tt .* ended with 2"
echo "stage_replay: no such file" > "$work/control/sg13g2_dfrbp_1-ff.txt"
echo 1 > "$work/control/sg13g2_dfrbp_1-ff.code"
refused "a replay that ends with 1 and prints no figures" "--corner ff .* ended with 1"
mv "$work/lib/ss/sg13g2_dfrbp_2.stage" "$work/stage.keep"
refused "a missing stage file of sg13g2_dfrbp_2" "no $work/lib/ss/sg13g2_dfrbp_2.stage"
mv "$work/stage.keep" "$work/lib/ss/sg13g2_dfrbp_2.stage"
sed -i '/^table drain_capacitance/d' "$work/lib/tt/sg13g2_dfrbp_2.stage"
refused "a stage file without its pin capacitance" "sg13g2_dfrbp_2.stage: output Q has no drain_capacitance"
refused "no runs at a time" "--jobs must be at least 1" --jobs 0
refused "a missing replay program" "cannot run $work/no-replay" --replay "$work/no-replay"

exit $status
