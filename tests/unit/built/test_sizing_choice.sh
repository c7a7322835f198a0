#!/usr/bin/env bash
# the route choice on summaries written for it: the largest least separation in both orders, a candidate past
# 9% left out, and a missing line, a garbled line, a missing file and a separation of exactly 20% fail
set -euo pipefail
choice=src/tools/sizing_choice.sh
cases=tests/cases/ceff/sizing/choice
expect() {
  local want=$1; shift
  local got
  got=$("$choice" "$@" | tail -1)
  [[ "$got" == *"$want"* ]] || { echo "sizing_choice: $* gave '$got', not '$want'" >&2; exit 1; }
}
refuse() {
  if "$choice" "$@" > /dev/null 2>&1; then echo "sizing_choice: $* passes" >&2; exit 1; fi
}
expect "0.5 kOhm 120 fF, within 9% at every point of 2 corners, least separation 27% at ss_100C_1v60" \
  "$cases/first_tt.txt" "$cases/first_ss.txt"
expect "0.75 kOhm 120 fF, within 9% at every point of 2 corners, least separation 27% at tt_025C_1v80" \
  "$cases/second_tt.txt" "$cases/second_ss.txt"
expect "least separation 20.01% at tt_025C_1v80" "$cases/above_tt.txt"
refuse "$cases/edge_tt.txt"
refuse "$cases/first_tt.txt" "$cases/missing_ss.txt"
refuse "$cases/first_tt.txt" "$cases/garbled_ss.txt"
refuse "$cases/first_tt.txt" "$cases/absent_ss.txt"
refuse
echo "sizing_choice: 8 cases as expected"
