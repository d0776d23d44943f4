#!/usr/bin/env bash
# ubtau delay: a short net against its own table, refusals that write nothing
set -uo pipefail
root=$1
ubtau=$2
lib="$root/lib/tt/sg13g2_dfrbp_1.lib"
cases="$root/tests/cases"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0
fail() { echo "FAIL: $*"; status=1; }
value() { sed -n "s/^$1 = //p" "$2"; }

# chain_5_a has 44 ohm of wire, so its sink follows the driver pin within a few ps
# and Ceff is nearly the whole load
if "$ubtau" delay "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 0.1 --output "$work/rise.txt"; then
  awk -F'[ ,]' '
    /^cell_delay = / { delay = $3 }
    /^cell_slew = / { slew = $3 }
    /^ceff = / { ceff = $3 }
    /^pi_near = / { near = $3 }
    /^pi_far = / { far = $3 }
    /^s1:RESET_B,/ { sink = 1; sinkDelay = $2; sinkSlew = $3 }
    END {
      if (!sink) { print "no sink row"; exit 1 }
      if (ceff < 0.95 * (near + far) || ceff > near + far) { print "ceff " ceff " against " near + far; exit 1 }
      if (sinkDelay < delay || sinkDelay > delay + 0.005) { print "sink delay " sinkDelay " against " delay; exit 1 }
      if (sinkSlew < 0.9 * slew || sinkSlew > 1.1 * slew) { print "sink slew " sinkSlew " against " slew; exit 1 }
    }' "$work/rise.txt" || fail "chain_5_a rise figures"
  [ "$(value edge "$work/rise.txt")" = rise ] || fail "edge not written"
  [ "$(value timing_type "$work/rise.txt")" = rising_edge ] || fail "timing type not written"
else
  fail "chain_5_a rise refused"
fi

# the fall takes cell_fall, which is 20 ps faster than cell_rise at this corner
if "$ubtau" delay "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge fall --slew 0.1 --output "$work/fall.txt"; then
  rise=$(value cell_delay "$work/rise.txt")
  fall=$(value cell_delay "$work/fall.txt")
  awk -v rise="$rise" -v fall="$fall" 'BEGIN { exit !(fall < rise - 0.01) }' || fail "fall $fall not below rise $rise"
else
  fail "chain_5_a fall refused"
fi

refuse() {
  local name=$1 expected=$2
  shift 2
  rm -f "$work/out.txt"
  if "$ubtau" delay "$@" --output "$work/out.txt" 2> "$work/error.txt"; then
    fail "$name accepted"
  elif ! grep -qF -- "$expected" "$work/error.txt"; then
    fail "$name: expected '$expected', got '$(cat "$work/error.txt")'"
  fi
  [ -e "$work/out.txt" ] && fail "$name wrote output"
  return 0
}
refuse "other output" "not by the arc's output Q_N" "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q_N --edge rise --slew 0.1
refuse "no such arc" "no timing group with cell_rise" "$cases/chain_5_a.spef" --lib "$lib" --arc RESET_B-Q --edge rise --slew 0.1
refuse "slew past the grid" "outside" "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 2.6
refuse "slew below the grid" "outside" "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 0.01
refuse "load past the grid" "outside" "$cases/star_200_over.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 0.1
refuse "edge" "neither rise nor fall" "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge up --slew 0.1
refuse "arc" "is not RELATED-OUTPUT" "$cases/chain_5_a.spef" --lib "$lib" --arc CLKQ --edge rise --slew 0.1
refuse "missing net" "cannot" "$work/none.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 0.1
sed 's/slew_derate_from_library : 1;/slew_derate_from_library : 0.5;/' "$lib" > "$work/derated.lib"
refuse "slew derate" "no slew derate" "$cases/chain_5_a.spef" --lib "$work/derated.lib" --arc CLK-Q --edge rise --slew 0.1
sed 's/input_threshold_pct_fall : 50;/input_threshold_pct_fall : 30;/' "$lib" > "$work/input30.lib"
refuse "input threshold" "other thresholds" "$cases/chain_5_a.spef" --lib "$work/input30.lib" --arc CLK-Q --edge rise --slew 0.1
refuse "one iteration" "did not converge in 1 iterations" "$cases/chain_200_a.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 0.1 --iterations 1

# both drivers from the same Ceff; the stage names its side state and the file beside the Liberty
if "$ubtau" delay "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 0.1 --driver thevenin \
    --output "$work/thevenin.txt"; then
  [ "$(value driver "$work/rise.txt")" = stage ] || fail "stage is not the default driver"
  [ "$(value side_state "$work/rise.txt")" = "D=0>D=1" ] || fail "side state of the rise: $(value side_state "$work/rise.txt")"
  [ "$(value driver "$work/thevenin.txt")" = thevenin ] || fail "thevenin driver not written"
  [ "$(value side_state "$work/thevenin.txt")" = - ] || fail "thevenin wrote a side state"
  [ "$(value ceff "$work/thevenin.txt")" = "$(value ceff "$work/rise.txt")" ] || fail "the drivers' Ceff differ"
else
  fail "chain_5_a thevenin refused"
fi
mkdir -p "$work/tt" "$work/ss"
cp "$lib" "$work/tt/sg13g2_dfrbp_1.lib"
refuse "driver" "must be stage or thevenin" "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 0.1 --driver ramp
refuse "no stage file" "$work/tt/sg13g2_dfrbp_1.stage" "$cases/chain_5_a.spef" --lib "$work/tt/sg13g2_dfrbp_1.lib" \
  --arc CLK-Q --edge rise --slew 0.1
refuse "stage of another corner" "for corner ss, not tt" "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge rise \
  --slew 0.1 --stage "$root/lib/ss/sg13g2_dfrbp_1.stage"
refuse "corner given" "for corner tt, not ff" "$cases/chain_5_a.spef" --lib "$lib" --arc CLK-Q --edge rise --slew 0.1 \
  --corner ff
sed 's/^supply 1.2$/supply 1.08/' "$root/lib/tt/sg13g2_dfrbp_1.stage" > "$work/tt/sg13g2_dfrbp_1.stage"
refuse "stage of another supply" "is for 1.08" "$cases/chain_5_a.spef" --lib "$work/tt/sg13g2_dfrbp_1.lib" --arc CLK-Q \
  --edge rise --slew 0.1

exit $status
