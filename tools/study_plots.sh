#!/usr/bin/env bash
# Plots of every corner's study folder (tools/study.gp), for the experiments that the build ran.
# Usage, from the repository root: bash tools/study_plots.sh [BUILD_LIBRARY_FOLDER]
set -euo pipefail

command -v gnuplot >/dev/null || { echo "study plots: gnuplot is not on PATH"; exit 1; }
library=${1:-build/sky130_fd_sc_hd}
slew=500
found=0
for folder in "$library"/*/study; do
  [ -d "$folder" ] || continue
  found=1
  corner=$(basename "$(dirname "$folder")")
  for figure in fig3:E1 fig5:E1 fig7:E1,E2 fig8:E3; do
    name=${figure%%:*}
    needs=${figure#*:}
    missing=
    for experiment in ${needs//,/ }; do
      [ -f "$folder/$experiment.csv" ] || missing="$missing $experiment"
    done
    if [ -n "$missing" ]; then
      echo "study plots $corner: $name not drawn, this build did not run$missing"
      continue
    fi
    for edge in rise fall; do
      gnuplot -e "folder='$folder'; corner='$corner'; figure='$name'; edge='$edge'; slew=$slew" tools/study.gp
      echo "study plots $corner: $folder/${name}_$edge.png"
    done
  done
done
[ "$found" -eq 1 ] || { echo "study plots: no study folder under $library"; exit 1; }
