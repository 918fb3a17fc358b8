#!/usr/bin/env bash
# The project's own checks on a finished `unceff run`, from the repository root:
#   bash tests/own_checks.sh
# UNCEFF names the binary (default build/cmake/unceff). UNCEFF_OPTIONS adds options to every `unceff check`, such
# as --corner and --cell when the build holds only part of the configuration.
set -uo pipefail
shopt -s nullglob

# `unceff check` names, run in this order after the library checks
unceff_checks=(cp-load ac cin-edges hookup corners)

unceff=${UNCEFF:-build/cmake/unceff}
read -r -a unceff_options <<<"${UNCEFF_OPTIONS:-}"
logs=build/own_checks
export TMPDIR=/tmp

passed=0
failed=0
listed=0

# own:checks:NAME rows of signoff/pending, NAME with / for spaces and * allowed: a listed miss fails no run
declare -A pending_rows=()
while read -r key reason; do
  case "$key" in own:checks:*) pending_rows["${key#own:checks:}"]=$reason ;; esac
done < <(grep -v '^\s*#' signoff/pending 2>/dev/null)

listed_row() {
  local key=${1// //} pattern
  for pattern in "${!pending_rows[@]}"; do
    # shellcheck disable=SC2053
    if [[ $key == $pattern ]]; then
      echo "$pattern"
      return 0
    fi
  done
  return 1
}

pass() {
  local row
  if row=$(listed_row "$1"); then
    echo "FAIL $1 (it passes, but signoff/pending still lists own:checks:$row; remove the row)"
    failed=$((failed + 1))
    return
  fi
  echo "PASS $1"
  passed=$((passed + 1))
}

# fail NAME REASON [LOG]: the last lines of the log follow, indented
fail() {
  local row
  if row=$(listed_row "$1"); then
    echo "MISS $1 ($2; listed in signoff/pending as own:checks:$row: ${pending_rows[$row]})"
    listed=$((listed + 1))
  else
    echo "FAIL $1 ($2)"
    failed=$((failed + 1))
  fi
  if [ $# -ge 3 ] && [ -s "$3" ]; then
    tail -n 15 "$3" | sed 's/^/  /'
  fi
}

mkdir -p "$logs" || { echo "own_checks: cannot make $logs"; exit 1; }

# Liberty read and map checks of every written library
libraries=(build/sky130_fd_sc_hd/*/lib/unceff_*.lib)
if [ ${#libraries[@]} -eq 0 ]; then
  fail "libraries" "no build/sky130_fd_sc_hd/*/lib/unceff_*.lib written"
fi
for liberty in "${libraries[@]}"; do
  name=$(basename "$liberty" .lib)

  log=$logs/read_check.$name.log
  if ! command -v sta >/dev/null; then
    fail "read_check $name" "sta is not on PATH"
  elif READ_CHECK_LIBERTY=$liberty sta -no_init -no_splash -exit tcl/read_check.tcl >"$log" 2>&1; then
    pass "read_check $name"
  else
    fail "read_check $name" "OpenSTA read failed or warned, see $log" "$log"
  fi

  for case_name in maps no_inv_1; do
    log=$logs/map_check.$name.$case_name.log
    if ! command -v yosys >/dev/null; then
      fail "map_check $name $case_name" "yosys is not on PATH"
    elif bash tests/map_check.sh "$liberty" "$case_name" >"$log" 2>&1; then
      pass "map_check $name $case_name"
    else
      fail "map_check $name $case_name" "see $log" "$log"
    fi
  done
done

# unceff's own checks on the build
for check in "${unceff_checks[@]}"; do
  log=$logs/$check.log
  if [ ! -x "$unceff" ]; then
    fail "$check" "no unceff binary at $unceff"
  elif "$unceff" check "$check" "${unceff_options[@]}" >"$log" 2>&1; then
    pass "$check"
  else
    fail "$check" "exit $?, see $log" "$log"
  fi
done

echo "$listed listed misses"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
