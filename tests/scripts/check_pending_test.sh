#!/usr/bin/env bash
# check-pending against small lists: each accuracy row fails, plain rows pass
set -uo pipefail
root="${1:?usage: check_pending_test.sh PROJECT_ROOT}"
check="$root/scripts/check-pending"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect() {
  local want="$1" name="$2" text="$3"
  printf '%s' "$text" > "$work/pending"
  "$check" "$work/pending" >/dev/null 2>&1
  local got=$?
  if { [ "$want" = pass ] && [ $got -eq 0 ]; } || { [ "$want" = fail ] && [ $got -ne 0 ]; }; then
    echo "ok   $name"
  else
    echo "FAIL $name (exit $got)"
    failures=$((failures + 1))
  fi
}

expect pass "plain rows" $'ubtau:liberty:ss/present   not written yet\nbrief:pi   not built yet\n'
expect pass "constraint item" $'ubtau:arcs:sg13g2_dfrbp_1/tt/setup   tool: reason\n'
expect pass "last row without newline" 'brief:sdf   not written yet'
expect fail "reference" $'ubtau:reference   median\n'
expect fail "reference item" $'ubtau:reference:tt   median\n'
expect fail "spec row" $'ubtau:spec:unseen_sink_delay   missed\n'
expect fail "arcs delay" $'ubtau:arcs:sg13g2_dfrbp_1/tt/cell_rise   missed\n'
expect fail "arcs slew" $'ubtau:arcs:sg13g2_dfrbp_1/tt/slew   missed\n'
expect fail "arcs whole" $'ubtau:arcs   missed\n'
expect fail "row without reason" $'brief:pi\n'
"$check" "$work/absent" >/dev/null 2>&1 && { echo "FAIL missing file passed"; failures=$((failures + 1)); } || echo "ok   missing file"

echo "$(( 11 - failures )) passed, $failures failed"
[ $failures -eq 0 ]
