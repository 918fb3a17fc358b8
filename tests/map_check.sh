#!/usr/bin/env bash
# Yosys map check of one written library, from the repository root:
#   bash tests/map_check.sh LIBERTY [maps] [no_inverter]
# A copy of the library without its inverters must fail to map, because ABC needs one.
set -uo pipefail

if [ $# -lt 1 ]; then
  echo "usage: bash tests/map_check.sh LIBERTY [maps] [no_inverter]"
  exit 2
fi
liberty=$1
shift
cases=("$@")
[ ${#cases[@]} -gt 0 ] || cases=(maps no_inverter)

design=tests/cases/map/small.v
template=tcl/map_check.ys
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

# without_inverters LIBERTY COPY NAMES: the copy drops the whole group of every cell whose one function is the
# complement of one pin, counting braces from its `cell (` line. Every size of inverter counts, because ABC maps
# onto inv_2 as readily as onto inv_1. NAMES gets the cells dropped. Status 1 is a group that never closes and 2 a
# library without an inverter.
without_inverters() {
  awk -v names="$3" '
    !grouping && /^[ \t]*cell[ \t]*\(/ {
      grouping = 1
      depth = 0
      group = ""
      functions = 0
      inverting = 0
      cell = $0
      sub(/^[ \t]*cell[ \t]*\([ \t]*"?/, "", cell)
      sub(/"?[ \t]*\).*/, "", cell)
    }
    grouping {
      group = group $0 "\n"
      if ($0 ~ /^[ \t]*function[ \t]*:/) {
        functions++
        if ($0 ~ /^[ \t]*function[ \t]*:[ \t]*"[ \t]*\(?[ \t]*![ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*\)?[ \t]*"[ \t]*;/)
          inverting++
      }
      opened = gsub(/\{/, "{")
      closed = gsub(/\}/, "}")
      depth += opened - closed
      if (depth <= 0 && (opened > 0 || closed > 0)) {
        grouping = 0
        if (functions == 1 && inverting == 1)
          dropped = dropped (dropped == "" ? "" : " ") cell
        else
          printf "%s", group
      }
      next
    }
    { print }
    END {
      if (grouping)
        exit 1
      if (dropped == "")
        exit 2
      print dropped >names
    }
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
  no_inverter)
    copy=$work/${name}_no_inverter.lib
    log=$work/$name.no_inverter.log
    dropped=$work/$name.no_inverter.cells
    rm -f "$dropped"
    without_inverters "$liberty" "$copy" "$dropped"
    status=$?
    if [ "$status" -eq 2 ]; then
      echo "FAIL map_check $name without inverters: the library holds no cell whose one function is an inverter"
      failed=1
    elif [ "$status" -ne 0 ] || [ ! -s "$dropped" ]; then
      echo "FAIL map_check $name without inverters: a cell group of $liberty does not close, so no copy was made"
      failed=1
    elif ! map "$liberty" "$work/$name.full.log"; then
      echo "FAIL map_check $name without inverters: the whole library does not map either, so the case shows nothing"
      failed=1
    elif ! yosys -q -l "$work/$name.no_inverter.read.log" -p "read_liberty -lib $copy" >/dev/null 2>&1; then
      echo "FAIL map_check $name without inverters: Yosys cannot read the copy $copy"
      failed=1
    elif map "$copy" "$log"; then
      echo "FAIL map_check $name without $(<"$dropped"): mapping succeeded without an inverter, see $log"
      failed=1
    elif grep -m 1 '^ERROR' "$log" | grep -q 'ABC'; then
      echo "PASS map_check $name without $(<"$dropped"): ABC fails as expected ($(grep -m 1 '^ERROR' "$log"))"
    else
      echo "FAIL map_check $name without $(<"$dropped"): mapping failed, but not in ABC, see $log"
      failed=1
    fi
    ;;
  *)
    echo "FAIL map_check $name: no case named $case_name (maps, no_inverter)"
    failed=1
    ;;
  esac
done
exit "$failed"
