#!/usr/bin/env bash
# scripts/ceff-report on made-up bench runs: the worst pick, the limit, the pending list, bad input
set -uo pipefail
root=$1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0
fail() { echo "FAIL: $*"; status=1; }

# one corner of rows: every arc class on chain_200_a, with the other output at Ceff and light,
# two sinks of chain_200_b on CLK-Q rise whose slew ratios are given in order, and the
# playback ratio of chain_200_b on CLK-Q fall
make_run() {
  local folder=$1 first=$2 second=$3 playback=${4:-0.2}
  mkdir -p "$folder"
  echo "the made-up runs of ceff_report_test.sh" > "$folder/../made.txt"
  python3 - "$folder" "$first" "$second" "$playback" <<'PY'
import sys
folder, first, second, played = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4]
arcs = [("CLK-Q", "rise"), ("CLK-Q", "fall"), ("CLK-Q_N", "rise"), ("CLK-Q_N", "fall"),
        ("RESET_B-Q", "fall"), ("RESET_B-Q_N", "rise")]
with open(f"{folder}/ceff_rows.csv", "w") as rows, open(f"{folder}/ceff_playback.csv", "w") as playback:
    rows.write("corner,net,arc,edge,other_load,input_slew_ps,ceff_ff,rd_ohm,rd_limited,sink,ubtau_delay_ps,"
               "ngspice_delay_ps,delay_ratio,ubtau_slew_ps,ngspice_slew_ps,slew_ratio\n")
    playback.write("corner,net,arc,edge,other_load,lumped_delay_ps,tree_delay_ps,ratio\n")
    for arc, edge in arcs:
        for other in ("ceff", "light"):
            rows.write(f"tt,chain_200_a,{arc},{edge},{other},100,50,1500,no,s1:CLK,500,510,0.4,300,305,0.3\n")
            playback.write(f"tt,chain_200_a,{arc},{edge},{other},200,201,0.1\n")
    for sink, ratio in (("s1:D", first), ("s2:D", second)):
        rows.write(f"tt,chain_200_b,CLK-Q,rise,ceff,100,50,1500,no,{sink},500,510,0.4,300,330,{ratio}\n")
    playback.write(f"tt,chain_200_b,CLK-Q,fall,ceff,190,200,{played}\n")
with open(f"{folder}/bench.txt", "w") as text:
    text.write("delay_error_ratio = 0.4\nslew_error_ratio = 0.3\nplayback_error_ratio = 0.1\nsinks_compared = 8\n")
with open(f"{folder}/bench.err", "w") as text:
    text.write("ceff_bench: 6 jobs on 2 workers in 12.5 s wall\n")
PY
}

report() {
  "$root/scripts/ceff-report" --from-runs --corners tt --run-folder "$work/run" --output "$work/ceff.md" \
    --pending "$work/pending" --misses "$work/misses.txt" 2> "$work/error.txt"
}

# nothing past the limit, an empty list
make_run "$work/run/tt" 0.9 1.0
: > "$work/pending"
report || fail "a run within the limit was refused: $(cat "$work/error.txt")"
grep -q "0 miss the limit in sink delay, 0 in sink slew and 0 in the playback" "$work/ceff.md" || fail "summary of a clean run"
[ -s "$work/misses.txt" ] && fail "a ratio of exactly 1 was taken as a miss"

# just past the limit, the worst of two in either order, the list without it
for order in "1.2 1.5" "1.5 1.2"; do
  set -- $order
  make_run "$work/run/tt" "$1" "$2"
  : > "$work/pending"
  report && fail "a miss not on the list passed ($order)"
  worst=$([ "$1" = 1.5 ] && echo s1:D || echo s2:D)
  grep -q "^misses:chain_200_b/$worst/ceff-thevenin-slew-tt-CLK-Q-rise " "$work/misses.txt" ||
    fail "worst sink not named ($order): $(cat "$work/misses.txt")"
  grep -q "the worst of 2 of" "$work/misses.txt" || fail "count of sinks past the limit ($order)"
  cp "$work/misses.txt" "$work/pending"
  report || fail "the exact list was refused ($order): $(cat "$work/error.txt")"
done
make_run "$work/run/tt" 1.0001 0.5
: > "$work/pending"
report && fail "a ratio of 1.0001 passed"

# the playback just past the limit, named by the net's driver
make_run "$work/run/tt" 0.9 0.5 1.0001
: > "$work/pending"
report && fail "a playback of 1.0001 passed"
grep -q "^misses:chain_200_b/drv:Q/ceff-playback-tt-CLK-Q-fall " "$work/misses.txt" ||
  fail "playback row: $(cat "$work/misses.txt")"
make_run "$work/run/tt" 0.9 0.5 1.0
report || fail "a playback of exactly 1 was refused: $(cat "$work/error.txt")"

# a listed row that no longer misses, or with other values
make_run "$work/run/tt" 1.2 1.5
report
cp "$work/misses.txt" "$work/pending"
make_run "$work/run/tt" 0.9 0.5
report && fail "a listed row that passes was kept"
make_run "$work/run/tt" 1.2 1.6
report && fail "a listed row with old values was kept"

# bad input
make_run "$work/run/tt" 0.9 0.5
: > "$work/pending"
sed -i 's/,slew_ratio$/,slew/' "$work/run/tt/ceff_rows.csv"
report && fail "a missing column passed"
make_run "$work/run/tt" 0.9 0.5
sed -i '3s/,0.4,300,/,x0.4,300,/' "$work/run/tt/ceff_rows.csv"
report && fail "a garbled number passed"
make_run "$work/run/tt" 0.9 0.5
sed -i 's/,s1:D,500,510,0.4,300,330,0.9$/,s1:D,500,510,nan,300,330,nan/' "$work/run/tt/ceff_rows.csv"
grep -q nan "$work/run/tt/ceff_rows.csv" || fail "the test did not plant its nan"
report && fail "a nan ratio passed"
make_run "$work/run/tt" 0.9 0.5
rm "$work/run/made.txt"
report && fail "runs that no file describes passed"
make_run "$work/run/tt" 0.9 0.5
sed -i '/^sinks_compared/d' "$work/run/tt/bench.txt"
report && fail "a missing figure passed"
make_run "$work/run/tt" 0.9 0.5
sed -i '/CLK-Q_N,fall/d' "$work/run/tt/ceff_rows.csv"
report && fail "a missing arc class passed"
rm -rf "$work/run/tt"
report && fail "a missing run passed"

exit $status
