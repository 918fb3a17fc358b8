#!/usr/bin/env bash
# Bad study settings on a finished CI build: each must make `unceff study` fail with its message before any
# result of the study changes. Run from the repository root after `unceff study --sample config/ci_sample.toml`.
set -uo pipefail

unceff=${UNCEFF:-build/cmake/unceff}
cases=tests/cases/study
logs=build/study_inputs
mkdir -p "$logs"

# file, then the text its failure must hold
checks=(
  "zero_copies.toml|copies[1] must be a count of at least 1, not 0"
  "negative_load.toml|E1.loads_ff[1] is -5, not a positive number"
  "unknown_driver.toml|sky130_fd_sc_hd__inv_16 is not a cell of"
  "pin_not_input.toml|E4: X is not an input of sky130_fd_sc_hd__buf_8"
  "no_table.toml|no arc-level table"
)

study_state() {
  find build/sky130_fd_sc_hd/*/study -type f -print0 2>/dev/null | sort -z | xargs -0 -r sha256sum
}

before=$(study_state)
if [ -z "$before" ]; then
  echo "FAIL study inputs: build/sky130_fd_sc_hd/*/study holds no results, so nothing shows that they are kept"
  exit 1
fi
failed=0
for check in "${checks[@]}"; do
  file=${check%%|*}
  says=${check#*|}
  log=$logs/${file%.toml}.log
  "$unceff" study --study "$cases/$file" --jobs 1 >"$log" 2>&1
  status=$?
  if [ "$status" -ne 1 ]; then
    echo "FAIL $file: exit status $status, expected 1 (log $log)"
    failed=$((failed + 1))
  elif ! grep -qF -- "$says" "$log"; then
    echo "FAIL $file: the message does not say '$says' (log $log)"
    failed=$((failed + 1))
  elif [ "$(study_state)" != "$before" ]; then
    echo "FAIL $file: a file of the finished study changed"
    failed=$((failed + 1))
  else
    echo "PASS $file: $(grep -m 1 '^unceff: ' "$log")"
  fi
done
echo "study inputs: $(( ${#checks[@]} - failed )) of ${#checks[@]} refused with their message and no result changed"
[ "$failed" -eq 0 ]
