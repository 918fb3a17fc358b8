#!/usr/bin/env bash
# Fault check of Cp against the load, run in a copy of the project: bash tests/faults/cp_load.sh
# No simulator runs. The exit status is that of `unceff check cp-load`.
set -uo pipefail
shopt -s nullglob
cd "$(dirname "$0")/../.." || exit 2

# A copied tree carries build/cmake, whose CMake cache points at the original sources, so we build in a folder
# of our own.
binary_folder=build/fault-check
log=$binary_folder/build.log
rm -rf "$binary_folder"
mkdir -p "$binary_folder" || exit 2
# the copied build/ccache holds the objects of the original build, as `make binary` made them
launcher=()
if command -v ccache >/dev/null; then
  export CCACHE_DIR=$PWD/build/ccache CCACHE_BASEDIR=$PWD
  launcher=(-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
fi
if ! cmake -S . -B "$binary_folder" -DCMAKE_BUILD_TYPE=Release "${launcher[@]}" >"$log" 2>&1 ||
  ! cmake --build "$binary_folder" --target unceff -j "${UNCEFF_JOBS:-2}" >>"$log" 2>&1; then
  tail -n 20 "$log"
  echo "cp_load: the build of unceff failed, see $log"
  exit 2
fi
unceff=$binary_folder/unceff

# corners and cells that hold recorded points
status=0
corners=0
for corner_json in build/*/*/corner.json; do
  corner_folder=$(dirname "$corner_json")
  corner=$(basename "$corner_folder")
  cells=()
  for points in "$corner_folder"/*/points.csv; do
    cells+=(--cell "$(basename "$(dirname "$points")")")
  done
  [ ${#cells[@]} -gt 0 ] || continue
  corners=$((corners + 1))

  # status 3 means that figures were written and some of them failed, which the check judges like any other
  "$unceff" measure --corner "$corner" "${cells[@]}" --jobs 1
  measure_status=$?
  if [ "$measure_status" -ne 0 ] && [ "$measure_status" -ne 3 ]; then
    echo "cp_load: the measure step failed at $corner"
    status=1
    continue
  fi
  "$unceff" check cp-load --corner "$corner" "${cells[@]}"
  check_status=$?
  [ "$check_status" -eq 0 ] || status=$check_status
done

if [ "$corners" -eq 0 ]; then
  echo "cp_load: no recorded points under build/ (build/LIBRARY/CORNER/CELL/points.csv)"
  exit 2
fi
exit "$status"
