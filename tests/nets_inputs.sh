#!/usr/bin/env bash
# Bad path sets on a finished CI build: each must make `unceff nets` fail with its message before any routed path
# of the build changes. Run from the repository root after `unceff nets`.
set -uo pipefail

unceff=${UNCEFF:-build/cmake/unceff}
cases=tests/cases/nets
logs=build/nets_inputs
mkdir -p "$logs"

# file, then the text its failure must hold
checks=(
  "nokit.toml|the paths are of the kit nokit, and this run is of sky130"
  "unknown_cell.toml|nand9_1 is not a cell of the run"
  "disabling_edge.toml|a falling path input would disable it"
  "wire_too_long.toml|wire_um 1200 lies outside 1 to 1000 um"
  "long_a22oi.toml|stage 2 (a22oi_1 A1 -> Y): load"
)

paths_state() {
  find build/sky130_fd_sc_hd/*/paths build/sky130_fd_sc_hd/*/routed -type f -print0 2>/dev/null | sort -z |
    xargs -0 -r sha256sum
}

before=$(paths_state)
if [ -z "$before" ]; then
  echo "FAIL nets inputs: build/sky130_fd_sc_hd/*/paths holds no results, so nothing shows that they are kept"
  exit 1
fi
failed=0
for check in "${checks[@]}"; do
  file=${check%%|*}
  says=${check#*|}
  log=$logs/${file%.toml}.log
  "$unceff" nets --paths "$cases/$file" --jobs 1 >"$log" 2>&1
  status=$?
  if [ "$status" -ne 1 ]; then
    echo "FAIL $file: exit status $status, expected 1 (log $log)"
    failed=$((failed + 1))
  elif ! grep -qF -- "$says" "$log"; then
    echo "FAIL $file: the message does not say '$says' (log $log)"
    failed=$((failed + 1))
  elif [ "$(paths_state)" != "$before" ]; then
    echo "FAIL $file: a file of the routed paths changed"
    failed=$((failed + 1))
  else
    echo "PASS $file: $(grep -m 1 -F -- "$says" "$log" | sed 's/^ *//')"
  fi
done
echo "nets inputs: $(( ${#checks[@]} - failed )) of ${#checks[@]} refused with their message and no result changed"
[ "$failed" -eq 0 ]
