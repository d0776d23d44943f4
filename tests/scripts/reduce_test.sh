#!/usr/bin/env bash
# ubtau reduce on a hand net, and the refusals that must write nothing
set -euo pipefail
root="$1"
ubtau="$2"
lib="$root/lib/tt/sg13g2_dfrbp_1.lib"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# drv:Q (1 fF) - 100 ohm - s1:D (2 fF of wire, 1.72044 fF of pin in the Liberty):
# near 1 fF, 100 ohm, far 3.72044 fF, and an Elmore delay of 0.372044 ps at s1:D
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n 3

*CONN
*I drv:Q O *D sg13g2_dfrbp_1
*I s1:D I *D sg13g2_dfrbp_1

*CAP
1 drv:Q 1
2 s1:D 2

*RES
1 drv:Q s1:D 0.1
*END
SPEF
"$ubtau" reduce "$work/hand.spef" --lib "$lib" --output "$work/hand.reduced.spef"
grep -qx '\*R_UNIT 1 KOHM' "$work/hand.reduced.spef" || { echo "hand: the input's resistance unit was not kept"; exit 1; }
grep -q '^// .*because OpenSTA takes a reduced pi as the whole load' "$work/hand.reduced.spef" ||
  { echo "hand: no header comment on the pin capacitance"; exit 1; }
awk 'function off(value, expected) {
       if (value !~ /^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) return 1
       return (value - expected) / expected > 1e-9 || (expected - value) / expected > 1e-9 }
     $1 == "*C2_R1_C1" { found++; if (off($2, 1) || off($3, 0.1) || off($4, 3.72044)) bad = "pi " $2 " " $3 " " $4 }
     $1 == "*RC" { found++; if ($2 != "s1:D" || off($3, 0.372044)) bad = "RC " $2 " " $3 }
     END { if (found != 2) bad = bad " " found " of 2 lines"; if (bad != "") { print "hand: " bad; exit 1 } }' \
  "$work/hand.reduced.spef"

# the header's divider and bus delimiter are kept
sed 's|^\*DIVIDER /$|*DIVIDER .|; s|^\*BUS_DELIMITER \[ \]$|*BUS_DELIMITER < >|' "$work/hand.spef" > "$work/divider.spef"
"$ubtau" reduce "$work/divider.spef" --lib "$lib" --output "$work/divider.reduced.spef"
grep -qx '\*DIVIDER \.' "$work/divider.reduced.spef" && grep -qx '\*BUS_DELIMITER < >' "$work/divider.reduced.spef" ||
  { echo "divider: not kept"; exit 1; }

# a net with no resistance at all is one capacitor, and the command says so
sed -n '1,/^\*D_NET/p' "$work/hand.spef" > "$work/lumped.spef"
printf '\n*CONN\n*I drv:Q O *D sg13g2_dfrbp_1\n\n*CAP\n1 drv:Q 2\n*END\n' >> "$work/lumped.spef"
"$ubtau" reduce "$work/lumped.spef" --lib "$lib" --output "$work/lumped.reduced.spef" 2> "$work/lumped.err"
grep -q "net n has no resistance; its pi is one capacitor" "$work/lumped.err" ||
  { echo "lumped: not reported: $(cat "$work/lumped.err")"; exit 1; }
grep -qx '\*C2_R1_C1 2 0 0' "$work/lumped.reduced.spef" || { echo "lumped: $(grep C2_R1_C1 "$work/lumped.reduced.spef")"; exit 1; }

# refusals name the file and line, or the net, and write nothing
refused() {
  local what="$1" words="$2"
  shift 2
  if "$ubtau" reduce "$@" --output "$work/refused.spef" 2> "$work/refused.err"; then
    echo "$what passed"; exit 1
  fi
  grep -q -- "$words" "$work/refused.err" || { echo "$what: '$words' not in: $(cat "$work/refused.err")"; exit 1; }
  [ ! -e "$work/refused.spef" ] || { echo "$what wrote a file"; exit 1; }
}
sed 's/^2 s1:D 2$/2 s1:D 2x/' "$work/hand.spef" > "$work/garbled.spef"
refused "a garbled capacitance" "garbled.spef:24:" "$work/garbled.spef" --lib "$lib"
refused "a missing SPEF" "nokit.spef" "$work/nokit.spef" --lib "$lib"
refused "a missing Liberty" "nokit.lib" "$work/hand.spef" --lib "$work/nokit.lib"
sed 's/^\*I s1:D I \*D sg13g2_dfrbp_1$/*I s1:D I *D nokit_dff/' "$work/hand.spef" > "$work/unknown.spef"
refused "a sink cell with no Liberty" "net n: load pin s1:D" "$work/unknown.spef" --lib "$lib"
sed 's/^\*I drv:Q O \*D sg13g2_dfrbp_1$/*P drv I/; s/drv:Q/drv/g' "$work/hand.spef" > "$work/port.spef"
refused "a net driven by a port" "the driver drv has no cell" "$work/port.spef" --lib "$lib"
refused "an unknown pin attribute" "rise" "$work/hand.spef" --lib "$lib" --pin-capacitance rise
echo "ubtau reduce passed the hand net, the one-capacitor net and six refusals"
