#!/usr/bin/env bash
# Yosys map check of one written library, from the repository root:
#   bash tests/map_check.sh LIBERTY [maps] [no_inv_1]
# A copy of the library without inv_1 must fail to map, because ABC needs an inverter.
set -uo pipefail

if [ $# -lt 1 ]; then
  echo "usage: bash tests/map_check.sh LIBERTY [maps] [no_inv_1]"
  exit 2
fi
liberty=$1
shift
cases=("$@")
[ ${#cases[@]} -gt 0 ] || cases=(maps no_inv_1)

design=tests/cases/map/small.v
template=tcl/map_check.ys
inverter=sky130_fd_sc_hd__inv_1
work=build/map_check
name=$(basename "$liberty" .lib)

# Yosys's abc can hang with a long TMPDIR, or with TERM unset or dumb.
export TMPDIR=/tmp
export TERM=xterm

if ! command -v yosys >/dev/null; then
  echo "FAIL map_check $name: yosys is not on PATH"
  exit 1
fi
for file in "$liberty" "$design" "$template"; do
  if [ ! -r "$file" ]; then
    echo "FAIL map_check $name: cannot read $file"
    exit 1
  fi
done
mkdir -p "$work" || exit 1

# map LIBERTY LOG: runs the filled template, returns Yosys's exit status
map() {
  local script
  script=$(<"$template")
  script=${script//\{design\}/$design}
  script=${script//\{liberty\}/$1}
  printf '%s\n' "$script" >"$work/$name.ys"
  yosys -q -l "$2" -s "$work/$name.ys" >/dev/null 2>&1
}

# The copy drops the whole group of the inverter, counting braces from its `cell (` line, and fails when the
# library holds no such cell.
without_inverter() {
  awk -v cell="$inverter" '
    !skipping && $0 ~ "^[ \t]*cell[ \t]*\\([ \t]*\"?" cell "\"?[ \t]*\\)" {
      skipping = 1
      depth = 0
      found = 1
    }
    skipping {
      opened = gsub(/\{/, "{")
      closed = gsub(/\}/, "}")
      depth += opened - closed
      if (depth <= 0 && (opened > 0 || closed > 0))
        skipping = 0
      next
    }
    { print }
    END { if (!found || skipping) exit 1 }
  ' "$1" >"$2"
}

failed=0
for case_name in "${cases[@]}"; do
  case $case_name in
  maps)
    log=$work/$name.maps.log
    if map "$liberty" "$log"; then
      echo "PASS map_check $name: small.v maps onto library cells only"
    else
      echo "FAIL map_check $name: mapping failed or left cells outside the library, see $log"
      grep -E '^ERROR|^Assertion' "$log" | head -n 5 | sed 's/^/  /'
      failed=1
    fi
    ;;
  no_inv_1)
    copy=$work/${name}_no_inv_1.lib
    log=$work/$name.no_inv_1.log
    if ! map "$liberty" "$work/$name.full.log"; then
      echo "FAIL map_check $name without inv_1: the whole library does not map either, so the case shows nothing"
      failed=1
    elif ! without_inverter "$liberty" "$copy"; then
      echo "FAIL map_check $name without inv_1: no whole $inverter group to remove"
      failed=1
    elif ! yosys -q -l "$work/$name.no_inv_1.read.log" -p "read_liberty -lib $copy" >/dev/null 2>&1; then
      echo "FAIL map_check $name without inv_1: Yosys cannot read the copy $copy"
      failed=1
    elif map "$copy" "$log"; then
      echo "FAIL map_check $name without inv_1: mapping succeeded without an inverter, see $log"
      failed=1
    elif grep -m 1 '^ERROR' "$log" | grep -q 'ABC'; then
      echo "PASS map_check $name without inv_1: ABC fails as expected ($(grep -m 1 '^ERROR' "$log"))"
    else
      echo "FAIL map_check $name without inv_1: mapping failed, but not in ABC, see $log"
      failed=1
    fi
    ;;
  *)
    echo "FAIL map_check $name: no case named $case_name (maps, no_inv_1)"
    failed=1
    ;;
  esac
done
exit "$failed"
