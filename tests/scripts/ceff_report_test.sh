#!/usr/bin/env bash
# scripts/ceff-report on made-up bench runs: the worst pick per driver, the limit, the pending list, bad input
set -uo pipefail
root=$1
build=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0
fail() { echo "FAIL: $*"; status=1; }

# one corner of rows, each sink timed by both drivers: every arc class of both cells on chain_200_a,
# with the other output at Ceff and light, two sinks of chain_200_b on CLK-Q rise of one cell (the
# seventh argument, sg13g2_dfrbp_1 unless given) whose slew ratios are given in order, stage first, and
# the playback ratio of chain_200_b on CLK-Q fall of that cell
make_run() {
  local folder=$1 stage_first=$2 stage_second=$3 thevenin_first=$4 thevenin_second=$5 playback=${6:-0.2}
  local cell=${7:-sg13g2_dfrbp_1}
  mkdir -p "$folder"
  echo "the made-up runs of ceff_report_test.sh" > "$folder/../made.txt"
  python3 - "$folder" "$stage_first" "$stage_second" "$thevenin_first" "$thevenin_second" "$playback" "$cell" <<'PY'
import sys
folder, played, heavy = sys.argv[1], sys.argv[6], sys.argv[7]
cells = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]


def pair(ngspice, ratio):
    """ubtau and ngspice in ps whose error ratio is the one given"""
    return f"{ngspice + float(ratio) * max(0.05 * ngspice, 2):.17g},{ngspice},{ratio}"


second = {"stage": (sys.argv[2], sys.argv[3]), "thevenin": (sys.argv[4], sys.argv[5])}
arcs = [("CLK-Q", "rise"), ("CLK-Q", "fall"), ("CLK-Q_N", "rise"), ("CLK-Q_N", "fall"),
        ("RESET_B-Q", "fall"), ("RESET_B-Q_N", "rise")]
state = {"CLK-Q rise": "D=0>D=1", "CLK-Q fall": "D=1>D=0", "CLK-Q_N rise": "D=1>D=0", "CLK-Q_N fall": "D=0>D=1",
         "RESET_B-Q fall": "CLK=0,D=1", "RESET_B-Q_N rise": "CLK=1,D=0"}
header = ("corner,cell,net,arc,edge,other_load,driver,side_state,input_slew_ps,ceff_ff,rd_ohm,rd_limited,sink,"
          "ubtau_delay_ps,ngspice_delay_ps,delay_ratio,ubtau_slew_ps,ngspice_slew_ps,slew_ratio\n")
with open(f"{folder}/ceff_rows.csv", "w") as rows, open(f"{folder}/ceff_driver_pin.csv", "w") as pins, \
        open(f"{folder}/ceff_playback.csv", "w") as playback, open(f"{folder}/ceff_loads.csv", "w") as loads:
    rows.write(header)
    pins.write(header)
    playback.write("corner,cell,net,arc,edge,other_load,lumped_delay_ps,tree_delay_ps,ratio\n")
    loads.write("corner,cell,net,load_ff,load_axis_ff\n")
    for cell, axis in zip(cells, (300, 600)):
        loads.write(f"tt,{cell},chain_200_a,215.5,{axis}\ntt,{cell},chain_200_b,240.3,{axis}\n")
        for arc, edge in arcs:
            side = f'"{state[f"{arc} {edge}"]}"'
            output = arc.split("-")[1]
            for other in ("ceff", "light"):
                for driver in ("stage", "thevenin"):
                    rows.write(f"tt,{cell},chain_200_a,{arc},{edge},{other},{driver},{side},100,50,1500,no,s1:CLK,"
                               f"{pair(510, 0.25)},{pair(305, 0.3)}\n")
                    pins.write(f"tt,{cell},chain_200_a,{arc},{edge},{other},{driver},{side},100,50,1500,no,"
                               f"drv:{output},{pair(201, 0.1)},{pair(102, 0.4)}\n")
                playback.write(f"tt,{cell},chain_200_a,{arc},{edge},{other},200,201,0.1\n")
    for driver in ("stage", "thevenin"):
        for sink, ratio in zip(("s1:D", "s2:D"), second[driver]):
            rows.write(f"tt,{heavy},chain_200_b,CLK-Q,rise,ceff,{driver},D=0>D=1,100,50,1500,no,{sink},"
                       f"{pair(510, 0.25)},{pair(330, ratio)}\n")
        pins.write(f"tt,{heavy},chain_200_b,CLK-Q,rise,ceff,{driver},D=0>D=1,100,50,1500,no,drv:Q,"
                   f"{pair(201, 0.1)},{pair(102, 0.4)}\n")
    playback.write(f"tt,{heavy},chain_200_b,CLK-Q,fall,ceff,190,200,{played}\n")
with open(f"{folder}/bench.txt", "w") as text:
    text.write("delay_error_ratio = 0.4\nslew_error_ratio = 0.3\nthevenin_delay_error_ratio = 0.4\n"
               "thevenin_slew_error_ratio = 0.3\nplayback_error_ratio = 0.1\nsinks_compared = 8\n")
with open(f"{folder}/bench.err", "w") as text:
    text.write("ceff_bench: 12 jobs on 2 workers in 12.5 s wall\n")
PY
}

report() {
  "$root/scripts/ceff-report" --from-runs --corners tt --run-folder "$work/run" --output "$work/ceff.md" \
    --pending "$work/pending" --misses "$work/misses.txt" 2> "$work/error.txt"
}

# nothing past the limit, an empty list
make_run "$work/run/tt" 0.9 1.0 0.9 1.0
: > "$work/pending"
report || fail "a run within the limit was refused: $(cat "$work/error.txt")"
grep -q "Of the 12 cell, arc class and corner triples, 0 miss the limit in sink delay and 0 in sink slew with the stage driver, 0 and 0 with the Thevenin driver, and 0 in the playback" \
  "$work/ceff.md" || fail "summary of a clean run"
[ -s "$work/misses.txt" ] && fail "a ratio of exactly 1 was taken as a miss"

# just past the limit, the worst of two in either order, for each driver with the other within it
for driver in stage thevenin; do
  other=$([ $driver = stage ] && echo thevenin || echo stage)
  for order in "1.2 1.5" "1.5 1.2"; do
    set -- $order
    if [ $driver = stage ]; then make_run "$work/run/tt" "$1" "$2" 0.9 0.5; else make_run "$work/run/tt" 0.9 0.5 "$1" "$2"; fi
    : > "$work/pending"
    report && fail "a $driver miss not on the list passed ($order)"
    worst=$([ "$1" = 1.5 ] && echo s1:D || echo s2:D)
    grep -q "^misses:chain_200_b/$worst/ceff-$driver-slew-tt-sg13g2_dfrbp_1-CLK-Q-rise " "$work/misses.txt" ||
      fail "worst $driver sink not named ($order): $(cat "$work/misses.txt")"
    grep -q "/ceff-$other-" "$work/misses.txt" && fail "a $driver miss was filed under $other ($order)"
    [ "$(wc -l < "$work/misses.txt")" = 1 ] || fail "one $driver miss gave $(wc -l < "$work/misses.txt") rows ($order)"
    grep -q "the worst of 2 of" "$work/misses.txt" || fail "count of $driver sinks past the limit ($order)"
    cp "$work/misses.txt" "$work/pending"
    report || fail "the exact $driver list was refused ($order): $(cat "$work/error.txt")"
  done
done
make_run "$work/run/tt" 1.0001 0.5 0.9 0.5
: > "$work/pending"
report && fail "a stage ratio of 1.0001 passed"
make_run "$work/run/tt" 0.9 0.5 0.5 1.0001
report && fail "a Thevenin ratio of 1.0001 passed"

# both drivers past the limit, each with its own worst sink
make_run "$work/run/tt" 1.1 1.3 1.6 1.4
report
grep -q "^misses:chain_200_b/s2:D/ceff-stage-slew-tt-sg13g2_dfrbp_1-CLK-Q-rise .*error ratio 1.300" "$work/misses.txt" ||
  fail "stage row of two drivers: $(cat "$work/misses.txt")"
grep -q "^misses:chain_200_b/s1:D/ceff-thevenin-slew-tt-sg13g2_dfrbp_1-CLK-Q-rise .*error ratio 1.600" "$work/misses.txt" ||
  fail "Thevenin row of two drivers: $(cat "$work/misses.txt")"

# the goal of the stage driver
make_run "$work/run/tt" 0.2 0.3 1.6 1.4
report
grep -q "ratio 0.3); every arc class of every cell reaches it at every corner" "$work/ceff.md" || fail "goal reached everywhere"
make_run "$work/run/tt" 0.2 0.3001 0.1 0.1
report
grep -q "11 of the 12 reach it in both delay and slew: sg13g2_dfrbp_1 CLK-Q fall at tt," "$work/ceff.md" ||
  fail "goal missed by 0.0001"

# the playback just past the limit, named by the net's driver
make_run "$work/run/tt" 0.9 0.5 0.9 0.5 1.0001
: > "$work/pending"
report && fail "a playback of 1.0001 passed"
grep -q "^misses:chain_200_b/drv:Q/ceff-playback-tt-sg13g2_dfrbp_1-CLK-Q-fall " "$work/misses.txt" ||
  fail "playback row: $(cat "$work/misses.txt")"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5 1.0
report || fail "a playback of exactly 1 was refused: $(cat "$work/error.txt")"

# a listed row that no longer misses, or with other values
make_run "$work/run/tt" 1.2 1.5 0.9 0.5
report
cp "$work/misses.txt" "$work/pending"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
report && fail "a listed row that passes was kept"
make_run "$work/run/tt" 1.2 1.6 0.9 0.5
report && fail "a listed row with old values was kept"

# bad input
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
: > "$work/pending"
report || fail "the clean run before the bad input was refused: $(cat "$work/error.txt")"
sed -i 's/,slew_ratio$/,slew/' "$work/run/tt/ceff_rows.csv"
report && fail "a missing column passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
python3 - "$work/run/tt/ceff_rows.csv" <<'PY'
import sys
path = sys.argv[1]
lines = [line.split(",") for line in open(path).read().splitlines()]
column = lines[0].index("driver")
open(path, "w").write("".join(",".join(fields[:column] + fields[column + 1:]) + "\n" for fields in lines))
PY
grep -q ",driver," "$work/run/tt/ceff_rows.csv" && fail "the test did not remove the driver column"
report && fail "a missing driver column passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '3s/,thevenin,/,thevenins,/' "$work/run/tt/ceff_rows.csv"
report && fail "a garbled driver passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '3s/,thevenin,/,stage,/' "$work/run/tt/ceff_rows.csv"
report && fail "a sink timed by one driver twice passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '/,thevenin,.*,s2:D,/d' "$work/run/tt/ceff_rows.csv"
report && fail "a sink with no Thevenin row passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '3s/,510,0.25,/,510,x0.25,/' "$work/run/tt/ceff_rows.csv"
report && fail "a garbled number passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i 's/\(,stage,D=0>D=1,100,50,1500,no,s1:D,.*\),0.25,\(.*\),0.9$/\1,nan,\2,nan/' "$work/run/tt/ceff_rows.csv"
grep -q nan "$work/run/tt/ceff_rows.csv" || fail "the test did not plant its nan"
report && fail "a nan ratio passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '2s/,201,0.1,/,201,x,/' "$work/run/tt/ceff_driver_pin.csv"
report && fail "a garbled driver pin number passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
rm "$work/run/tt/ceff_driver_pin.csv"
report && fail "a missing driver pin file passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
rm "$work/run/made.txt"
report && fail "runs that no file describes passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '/^thevenin_slew_error_ratio/d' "$work/run/tt/bench.txt"
report && fail "a missing figure passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '/sg13g2_dfrbp_2,chain_200_a,CLK-Q_N,fall/d' "$work/run/tt/ceff_rows.csv"
report && fail "a missing arc class of one cell passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '/sg13g2_dfrbp_2,chain_200_a,RESET_B-Q,fall,light,thevenin/d' "$work/run/tt/ceff_rows.csv"
report && fail "a light run with one driver passed"
rm -rf "$work/run/tt"
report && fail "a missing run passed"

# two cells: each cell's worst in both orders, its own miss rows, the reach of its load axis
for order in "1.2 1.5" "1.5 1.2"; do
  set -- $order
  make_run "$work/run/tt" "$1" "$2" 0.9 0.5 0.2 sg13g2_dfrbp_2
  : > "$work/pending"
  report && fail "a miss of the second cell not on the list passed ($order)"
  worst=$([ "$1" = 1.5 ] && echo s1:D || echo s2:D)
  grep -q "^misses:chain_200_b/$worst/ceff-stage-slew-tt-sg13g2_dfrbp_2-CLK-Q-rise .*for sg13g2_dfrbp_2 CLK-Q rise" \
    "$work/misses.txt" || fail "worst sink of the second cell ($order): $(cat "$work/misses.txt")"
  [ "$(wc -l < "$work/misses.txt")" = 1 ] || fail "one miss of the second cell gave $(wc -l < "$work/misses.txt") rows"
  cp "$work/misses.txt" "$work/pending"
  report || fail "the exact list of the second cell was refused ($order): $(cat "$work/error.txt")"
done
grep -q "^| sg13g2_dfrbp_1 | chain_200_b | tt | 240.3 fF | 300 fF | 80% |$" "$work/ceff.md" ||
  fail "load axis of the first cell: $(grep -n 'fF |' "$work/ceff.md")"
grep -q "^| sg13g2_dfrbp_2 | chain_200_b | tt | 240.3 fF | 600 fF | 40% |$" "$work/ceff.md" ||
  fail "load axis of the second cell: $(grep -n 'fF |' "$work/ceff.md")"
grep -q "^| tt | sg13g2_dfrbp_2 | CLK-Q rise | 3 | " "$work/ceff.md" || fail "per arc class row of the second cell"
grep -q "^| tt | sg13g2_dfrbp_1 | CLK-Q rise | 1 | " "$work/ceff.md" || fail "per arc class row of the first cell"

# a listed row of a cell left out of the run is not judged
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
for file in ceff_rows.csv ceff_driver_pin.csv ceff_playback.csv ceff_loads.csv; do
  sed -i '/,sg13g2_dfrbp_2,/d' "$work/run/tt/$file"
done
report && fail "a run lacking the second cell passed"
"$root/scripts/ceff-report" --from-runs --corners tt --cells sg13g2_dfrbp_1 --run-folder "$work/run" \
  --output "$work/ceff.md" --pending "$work/pending" 2> "$work/error.txt" ||
  fail "a run of the first cell alone was refused over a listed row of the second: $(cat "$work/error.txt")"
grep -q "^| sg13g2_dfrbp_2 " "$work/ceff.md" && fail "the second cell is in a report of the first alone"
"$root/scripts/ceff-report" --from-runs --corners tt --cells sg13g2_nocell_1 --run-folder "$work/run" \
  --output "$work/ceff.md" --pending "$work/pending" 2> "$work/error.txt" && fail "an unknown cell to run passed"

# a row of an unknown cell, a cell run and left out of the list, and a missing loads file
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
: > "$work/pending"
sed -i '0,/sg13g2_dfrbp_2,chain_200_a,CLK-Q,rise,ceff,stage/s//sg13g2_nocell_1,chain_200_a,CLK-Q,rise,ceff,stage/' \
  "$work/run/tt/ceff_rows.csv"
grep -q sg13g2_nocell_1 "$work/run/tt/ceff_rows.csv" || fail "the test did not plant its unknown cell"
report && fail "a row of an unknown cell passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
"$root/scripts/ceff-report" --from-runs --corners tt --cells sg13g2_dfrbp_1 --run-folder "$work/run" \
  --output "$work/ceff.md" --pending "$work/pending" 2> "$work/error.txt" && fail "rows of a cell not run passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
rm "$work/run/tt/ceff_loads.csv"
report && fail "a missing loads file passed"
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
sed -i '2s/,300$/,0/' "$work/run/tt/ceff_loads.csv"
report && fail "a load axis of 0 passed"

# the unseen set: its nets from a manifest, every net run light as well, and the histograms
mkdir -p "$work/unseen"
printf '# made up\nname,in_range\nchain_200_a,yes\nchain_200_b,yes\nchain_5_x,no\n' > "$work/unseen/manifest.csv"
unseen() {
  "$root/scripts/ceff-report" --set unseen --from-runs --corners tt --cases "$work/unseen" --build "$build" \
    --run-folder "$work/run" --output "$work/ceff.md" --pending "$work/pending" 2> "$work/error.txt"
}
make_run "$work/run/tt" 0.9 0.5 0.9 0.5
: > "$work/pending"
unseen && fail "an unseen run with one net light passed"
grep -q "sg13g2_dfrbp_1 CLK-Q rise at tt has light rows on chain_200_a, not on chain_200_a, chain_200_b" "$work/error.txt" ||
  fail "light nets of the unseen set: $(cat "$work/error.txt")"
printf '# made up\nname,in_range\nchain_200_a,yes\nchain_200_b,no\n' > "$work/unseen/manifest.csv"
unseen || fail "an unseen run with every net light was refused: $(cat "$work/error.txt")"
grep -q "^### tt slew, sg13g2_dfrbp_1, stage driver, ceff other load" "$work/ceff.md" || fail "no slew histogram of the unseen run"
grep -q "^### tt slew, sg13g2_dfrbp_2, stage driver, ceff other load" "$work/ceff.md" ||
  fail "no slew histogram of the second cell"
grep -q "^| \[0.9, 1.0\] | 1 | 0 | 0 | 0 | 0 | 0 |" "$work/ceff.md" || fail "the slew of 0.9 on CLK-Q rise is not binned"
sed -i '2s/,510,0.25,/,510,0.35,/' "$work/run/tt/ceff_rows.csv"
unseen && fail "a ratio out of step with its values passed the histograms"

# an unseen run starts from a commit: an untracked file or a changed tracked one is refused before any bench
repo="$work/repo"
mkdir -p "$repo/scripts"
cp "$root/scripts/ceff-report" "$repo/scripts/"
printf 'name,in_range\nchain_5_u,yes\n' > "$repo/manifest.csv"
git -C "$repo" init -q && git -C "$repo" add -A &&
  git -C "$repo" -c user.name=test -c user.email=test@localhost commit -qm "made-up tree" ||
  fail "the test could not make its own repository"
from_tree() {
  "$repo/scripts/ceff-report" --set unseen --corners tt --cases "$repo" --build "$work/no-build" \
    --run-folder "$work/tree-run" --output "$work/tree.md" --pending "$work/pending" 2> "$work/error.txt"
}
echo "made up" > "$repo/extra.lib"
from_tree && fail "an unseen run with an untracked file passed"
grep -q "extra.lib; commit before a run on the unseen nets" "$work/error.txt" ||
  fail "the untracked file is not named: $(cat "$work/error.txt")"
rm "$repo/extra.lib"
echo "chain_5_x,no" >> "$repo/manifest.csv"
from_tree && fail "an unseen run with a changed file passed"
grep -q "manifest.csv; commit before" "$work/error.txt" || fail "the changed file is not named: $(cat "$work/error.txt")"

exit $status
