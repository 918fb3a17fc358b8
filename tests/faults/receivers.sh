#!/usr/bin/env bash
# Fault check of unceff's own stage slew, run in a copy of the project: bash tests/faults/receivers.sh
# It rebuilds unceff in a folder of its own and reruns `unceff check receivers` at the lowest corner on the
# build's extracted cells and figures; the stage runs simulate again. The exit status is that of the check.
set -uo pipefail
cd "$(dirname "$0")/../.." || exit 2

# A copied tree carries build/cmake, whose CMake cache points at the original sources, so we build in a folder
# of our own.
binary_folder=build/fault-receivers
log=$binary_folder/build.log
rm -rf "$binary_folder"
mkdir -p "$binary_folder" || exit 2
launcher=()
if command -v ccache >/dev/null; then
  export CCACHE_DIR=$PWD/build/ccache CCACHE_BASEDIR=$PWD
  launcher=(-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
fi
if ! cmake -S . -B "$binary_folder" -DCMAKE_BUILD_TYPE=Release "${launcher[@]}" >"$log" 2>&1 ||
  ! cmake --build "$binary_folder" --target unceff -j "${UNCEFF_JOBS:-2}" >>"$log" 2>&1; then
  tail -n 20 "$log"
  echo "receivers: the build of unceff failed, see $log"
  exit 2
fi
"$binary_folder/unceff" check receivers --corner lowest --jobs "${UNCEFF_JOBS:-2}"
