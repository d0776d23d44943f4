#!/usr/bin/env bash
# ubtau moments on every case of the manifest: one row a node, every field a number
set -euo pipefail
root="$1"
ubtau="$2"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

count=0
while IFS=, read -r name set topology nodes rest; do
  [ "$name" = name ] && continue
  "$ubtau" moments "$root/tests/cases/$name.spef" --output "$work/$name.csv"
  rows=$(($(wc -l < "$work/$name.csv") - 1))
  [ "$rows" -eq "$nodes" ] || { echo "$name: $rows rows for $nodes nodes"; exit 1; }
  head -n 1 "$work/$name.csv" | grep -qx 'node,m1,m2,m3,elmore,sigma,mu3,skew,lower_bound,ln2_estimate' ||
    { echo "$name: wrong header"; exit 1; }
  awk -F, -v name="$name" 'NR > 1 {
      if (NF != 10) { print name ": " NF " fields on line " NR; exit 1 }
      for (i = 2; i <= NF; ++i) if ($i !~ /^-?[0-9]\.[0-9]+e[-+][0-9]+$/) { print name ": field " i " of line " NR " is " $i; exit 1 }
    }' "$work/$name.csv"
  count=$((count + 1))
done < <(grep -v '^#' "$root/tests/cases/manifest.csv")
[ "$count" -ge 48 ] || { echo "only $count cases"; exit 1; }

# with the ngspice columns
"$ubtau" moments "$root/tests/cases/star_5_a.spef" --simulate --run-folder "$work/run" --output "$work/simulated.csv"
head -n 1 "$work/simulated.csv" | grep -qx 'node,m1,m2,m3,elmore,sigma,mu3,skew,lower_bound,ln2_estimate,t50,slew_10_90,sigma_as_rise' ||
  { echo "simulated: wrong header"; exit 1; }
awk -F, 'NR > 2 && ($11 <= 0 || $12 <= 0 || $11 > $5) { print "simulated line " NR ": t50 " $11 " slew " $12 " elmore " $5; exit 1 }' "$work/simulated.csv"

# a hand chain: drv:Q - 100 ohm - n:1 (1 fF) - 200 ohm - s1:D (2 fF);
# T_D at s1:D = 100 * 3 fF + 200 * 2 fF = 0.7 ps, at n:1 = 0.3 ps
cat > "$work/hand.spef" <<'SPEF'
*SPEF "IEEE 1481-1998"
*DESIGN "hand"
*DATE "none"
*VENDOR "ubtau"
*PROGRAM "test"
*VERSION "1"
*DESIGN_FLOW "MISSING_NETS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 3

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1

*CAP
1 n:1 1
2 s1:D 2

*RES
1 drv:Q n:1 100
2 n:1 s1:D 200
*END
SPEF
"$ubtau" moments "$work/hand.spef" --output "$work/hand.csv"
awk -F, 'function off(value, expected) { return (value - expected) / expected > 1e-9 || (expected - value) / expected > 1e-9 }
         $1 == "s1:D" { found = 1; if (off($5, 7e-13) || off($10, 0.693147180559945 * 7e-13)) bad = "elmore " $5 ", ln2 " $10 }
         $1 == "n:1" { if (off($5, 3e-13)) bad = "elmore at n:1 " $5 }
         END { if (!found) bad = "no row for s1:D"; if (bad != "") { print "hand chain: " bad; exit 1 } }' "$work/hand.csv"

# a refused net names the file and line and writes nothing
sed 's/^2 s1:D 2$/2 s1:D other:1 2/' "$work/hand.spef" > "$work/coupled.spef"
if "$ubtau" moments "$work/coupled.spef" --output "$work/coupled.csv" 2> "$work/coupled.err"; then
  echo "a coupling capacitor passed"; exit 1
fi
grep -q "coupled.spef:24:" "$work/coupled.err" || { echo "refusal without file and line: $(cat "$work/coupled.err")"; exit 1; }
[ ! -e "$work/coupled.csv" ] || { echo "a refused net wrote a report"; exit 1; }

# a missing file must fail
if "$ubtau" moments "$work/nokit.spef" 2>/dev/null; then echo "a missing SPEF passed"; exit 1; fi
echo "ubtau moments ran on $count cases"
