#!/usr/bin/env bash
# ubtau simulate: one RC by its closed form, refusals that write nothing
set -uo pipefail
ubtau=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0
fail() { echo "FAIL: $*"; status=1; }

# one RC of 1 ps under a step: t50 = RC ln 2, 10-90 = RC ln 9, 20-80 = RC ln 4
cat > "$work/rc.sp" <<'DECK'
* one RC under a step
vin in 0 pwl(0 0 1e-18 1)
r1 in out 1k
c1 out 0 1f
.tran 0.01p 20p
.end
DECK
if "$ubtau" simulate "$work/rc.sp" --output "$work/rc.csv"; then
  awk -F, 'NR == 1 && $0 != "node,delay_ps,slew_20_80_ps,slew_10_90_ps" { print "header " $0; bad = 1 }
           NR == 2 {
             split("0.693147181 1.386294361 2.197224577", want, " ")
             if ($1 != "out") { print "node " $1; bad = 1 }
             for (k = 1; k <= 3; ++k) {
               if ($(k + 1) !~ /^[0-9.eE+-]+$/) { print "field " $(k + 1); bad = 1; continue }
               error = $(k + 1) / want[k] - 1
               if (error > 1e-4 || error < -1e-4) { print "column " k + 1 ": " $(k + 1) " against " want[k]; bad = 1 }
             }
           }
           END { if (NR != 2) { print NR " lines"; bad = 1 } exit bad }' "$work/rc.csv" || fail "RC figures"
else
  fail "RC deck refused"
fi

# refusals: non-zero exit, the file and line on standard error, no output written
refuse() {
  local name=$1 expected=$2
  shift 2
  rm -f "$work/out.csv"
  if "$ubtau" simulate "$@" --output "$work/out.csv" 2> "$work/error.txt"; then
    fail "$name accepted"
  elif ! grep -qF -- "$expected" "$work/error.txt"; then
    fail "$name: expected '$expected', got '$(cat "$work/error.txt")'"
  fi
  [ -e "$work/out.csv" ] && fail "$name wrote output"
  return 0
}
refuse "missing file" "$work/none.sp:0:" "$work/none.sp"
head -n 4 "$work/rc.sp" > "$work/truncated.sp"
refuse "truncated deck" "$work/truncated.sp:4:" "$work/truncated.sp"
sed 's/^r1 in out 1k$/r1 in out 1k\nl1 out 0 1n/' "$work/rc.sp" > "$work/inductor.sp"
refuse "inductor" "$work/inductor.sp:4:" "$work/inductor.sp"
refuse "unknown node" "node nowhere is not in" "$work/rc.sp" --nodes nowhere
refuse "input node" "node in is the input" "$work/rc.sp" --nodes in
sed 's/^\.tran.*/.tran 0.01p 0.5p/' "$work/rc.sp" > "$work/short.sp"
refuse "short run" "node out never crosses" "$work/short.sp"

exit $status
