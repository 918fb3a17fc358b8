#!/usr/bin/env bash
# The project's own checks on a finished `unceff run`, from the repository root:
#   bash tests/own_checks.sh
# UNCEFF names the binary (default build/cmake/unceff). UNCEFF_OPTIONS adds options to every `unceff check`, such
# as --corner and --cell when the build holds only part of the configuration. The result of every check, with the
# sha256 of every library checked, goes to build/own_checks/report.txt, which `make release` reads.
set -uo pipefail
shopt -s nullglob

# `unceff check` names, run in this order after the library checks
unceff_checks=(cp-load ac ac-fa_1 cin-edges edge hookup corners unseen disable dcalc path-case receivers
  receiver-integ study-copies study-fixed-load study-tristate study-batch study-cin-ratio study-cp2)

unceff=${UNCEFF:-build/cmake/unceff}
read -r -a unceff_options <<<"${UNCEFF_OPTIONS:-}"
logs=build/own_checks
report=$logs/report.txt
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
    echo "FAIL $1" >>"$draft"
    failed=$((failed + 1))
    return
  fi
  echo "PASS $1"
  echo "PASS $1" >>"$draft"
  passed=$((passed + 1))
}

# fail NAME REASON [LOG]: the last lines of the log follow, indented
fail() {
  local row
  if row=$(listed_row "$1"); then
    echo "MISS $1 ($2; listed in signoff/pending as own:checks:$row: ${pending_rows[$row]})"
    echo "MISS $1" >>"$draft"
    listed=$((listed + 1))
  else
    echo "FAIL $1 ($2)"
    echo "FAIL $1" >>"$draft"
    failed=$((failed + 1))
  fi
  if [ $# -ge 3 ] && [ -s "$3" ]; then
    tail -n 15 "$3" | sed 's/^/  /'
  fi
}

# sha256 and path of each library, one line each
hashes() {
  [ $# -eq 0 ] || sha256sum -- "$@"
}

# paths whose lines differ between two hash lists
moved() {
  diff <(echo "$1") <(echo "$2") | sed -n 's/^[<>] [0-9a-f]* *//p' | sort -u | paste -sd ' ' -
}

mkdir -p "$logs" || { echo "own_checks: cannot make $logs"; exit 1; }

# The report is drafted beside its final name and moved into place only when whole. An earlier report goes first,
# so that a cut run leaves none.
rm -f "$report" || { echo "own_checks: cannot remove $report"; exit 1; }
draft=$(mktemp "$logs/report.XXXXXX") || { echo "own_checks: cannot write in $logs"; exit 1; }
trap 'rm -f "$draft"' EXIT
echo "generator tests/own_checks.sh" >"$draft"

# every library that the sign-off reads
libraries=(build/sky130_fd_sc_hd/*/lib/*.lib)
hashes_before=$(hashes "${libraries[@]}")
hashed=$?
while read -r hash path; do
  [ -n "$hash" ] && echo "library $hash $path" >>"$draft"
done <<<"$hashes_before"
[ "$hashed" -eq 0 ] || fail "libraries" "sha256sum failed on the libraries"

# Liberty read and map checks of every written library
if [ ${#libraries[@]} -eq 0 ]; then
  fail "libraries" "no build/sky130_fd_sc_hd/*/lib/*.lib written"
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

  for case_name in maps no_inverter; do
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

# one input edge in the configuration, the sign-off and every written library
log=$logs/edge_files.log
if python3 tools/edge_files.py "${libraries[@]}" >"$log" 2>&1; then
  pass "edge_files"
else
  fail "edge_files" "see $log" "$log"
fi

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

# a library that changed under the checks was not the one checked
libraries_after=(build/sky130_fd_sc_hd/*/lib/*.lib)
if ! hashes_after=$(hashes "${libraries_after[@]}"); then
  fail "libraries" "sha256sum failed on the libraries after the checks"
elif [ "$hashes_after" != "$hashes_before" ]; then
  fail "libraries" "changed while the checks ran: $(moved "$hashes_before" "$hashes_after")"
fi

echo "$listed listed misses"
echo "$passed passed, $failed failed"
echo "summary $passed passed $failed failed $listed listed" >>"$draft"
mv -f "$draft" "$report" || { echo "own_checks: cannot write $report"; exit 1; }
[ "$failed" -eq 0 ]
