#!/usr/bin/env bash
# Usage: bash bench/points49.sh prepare|unceff|ngspice|report|time SCRATCH
# UNCEFF names the unceff binary (default build/cmake/unceff). Run from anywhere; SCRATCH is made if missing.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
unceff="${UNCEFF:-$root/build/cmake/unceff}"
mode="${1:?usage: bash bench/points49.sh prepare|unceff|ngspice|report|time SCRATCH}"
scratch="${2:?usage: bash bench/points49.sh prepare|unceff|ngspice|report|time SCRATCH}"
mkdir -p "$scratch"
scratch="$(cd "$scratch" && pwd)"

library=sky130_fd_sc_hd
cell=sky130_fd_sc_hd__a22oi_1
corner=ss_n40C_1v28
corner_folder="$scratch/build/$library/$corner"
committed="$root/grids/$library/$corner/$cell.toml"

characterise() {
  "$unceff" characterise --config "$scratch/config/unceff.toml" --cell a22oi_1 --corner "$corner" --jobs 1 \
    --grids "$scratch/grids" --build "$scratch/build"
}

prepare() {
  if [[ ! -f "$committed" ]]; then
    echo "points49: no committed index $committed (the main job's unceff refine writes it)" >&2
    exit 1
  fi
  if [[ ! -x "$unceff" ]]; then
    echo "points49: no unceff binary at $unceff (set UNCEFF)" >&2
    exit 1
  fi

  # the 7 x 7 base index, the top load taken from the committed index
  python3 - "$committed" "$scratch/grids/$library/$corner/$cell.toml" "$cell" "$corner" <<'EOF'
import os, sys, tomllib
committed, target, cell, corner = sys.argv[1:]
with open(committed, "rb") as stream:
    top = tomllib.load(stream)["load_ff"]["Y"][-1]
def geometric(low, high):
    return [low * (high / low) ** (k / 6) for k in range(7)]
os.makedirs(os.path.dirname(target), exist_ok=True)
with open(target, "w") as stream:
    stream.write(f'cell = "{cell}"\ncorner = "{corner}"\n')
    stream.write("slew_ps = [" + ", ".join(f"{value:.10g}" for value in geometric(10, 5000)) + "]\n\n")
    stream.write("[load_ff]\nY = [" + ", ".join(f"{value:.10g}" for value in geometric(0.5, top)) + "]\n")
EOF

  # a configuration that names a22oi_1 alone; its root is SCRATCH, which needs the deck and Magic scripts
  mkdir -p "$scratch/config"
  python3 - "$root/config/unceff.toml" "$scratch/config/unceff.toml" "$cell" <<'EOF'
import re, sys
source, target, cell = sys.argv[1:]
text = open(source).read()
text, count = re.subn(r"^cells\s*=\s*\[[^\]]*\]", f'cells = ["{cell}"]', text, flags=re.M)
if count != 1:
    sys.exit(f"points49: no cells list in {source}")
open(target, "w").write(text)
EOF
  rm -rf "$scratch/spice" "$scratch/tcl"
  cp -r "$root/spice" "$root/tcl" "$scratch/"

  "$unceff" extract --config "$scratch/config/unceff.toml" --cell a22oi_1 --corner "$corner" --build "$scratch/build"
  rm -rf "$corner_folder/jobs"
  characterise

  # one whole deck per point of A1 rising, Y falling, A2=1 B1=0 B2=0, on the window and step unceff used
  mkdir -p "$scratch/decks"
  rm -f "$scratch/decks"/point*.sp "$scratch/decks"/point*.log
  python3 - "$corner_folder/$cell/points.csv" "$corner_folder/extract/$cell.spice" "$scratch/decks" \
    "$scratch/config/unceff.toml" "$corner_folder/corner.json" <<'EOF'
import csv, json, sys, tomllib
points, netlist, decks, config, corner = sys.argv[1:]
steps = tomllib.load(open(config, "rb"))["engine"]["steps"]
read = json.load(open(corner))
vdd, temperature = read["voltage"], read["temperature"]
rows = [row for row in csv.DictReader(open(points))
        if row["input"] == "A1" and row["input_edge"] == "rise" and row["state"] == "A2=1 B1=0 B2=0"]
if len(rows) != 49 or not all(row["ok"] == "1" for row in rows):
    sys.exit(f"points49: expected 49 good points of the series in {points}, found {len(rows)}")
lower, upper = read["slew_lower_rise"], read["slew_upper_rise"]
for number, row in enumerate(rows, start=1):
    slew, cl, stop = float(row["slew"]), float(row["cl"]), float(row["stop"])
    ramp = slew * read["slew_derate"] / (upper - lower)
    start = 0.02 * ramp + 5e-12
    step = stop / (steps * int(row["attempts"]))
    half = vdd / 2
    with open(f"{decks}/point{number:02d}.sp", "w") as stream:
        stream.write(f"""* a22oi_1 A1 rising, Y falling, A2=1 B1=0 B2=0: slew {slew:.6g} s, load {cl:.6g} F
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {read["section"]}
.include "{netlist}"
.temp {temperature:g}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit
vvpwr vpwr 0 {vdd:g}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd:g}
vvnb vnb 0 0
xdut a1 a2 b1 b2 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a22oi_1
va1 a1 0 pwl(0 0 {start:.12g} 0 {start + ramp:.12g} {vdd:g} {stop * 10:.12g} {vdd:g})
va2 a2 0 {vdd:g}
vb1 b1 0 0
vb2 b2 0 0
cl_y y 0 {cl:.10g}
.tran {step:.6g} {stop:.10g} 0 {step:.6g}
.meas tran delay trig v(a1) val={half:g} rise=1 targ v(y) val={half:g} fall=1
.end
""")
EOF
  # ngspice applies ngbehavior only when it is set before the deck is read, which a .control block is not
  printf 'set ngbehavior=hsa\nset num_threads=1\n' >"$scratch/decks/.spiceinit"
  echo "points49: prepared $scratch"
}

run_ngspice() {
  cd "$scratch/decks"
  for deck in point*.sp; do
    ngspice -b "$deck" >"${deck%.sp}.log" 2>&1
  done
}

report() {
  python3 - "$corner_folder" "$cell" "$scratch/decks" <<'EOF'
import csv, glob, json, re, sys
folder, cell, decks = sys.argv[1:]
records = [json.load(open(path)) for path in sorted(glob.glob(f"{folder}/jobs/*/done.json"))]
points = sum(record["points"] for record in records)
failed = sum(record["failed"] for record in records)
print(f"unceff: {len(records)} jobs, {points} points, {failed} failed")
ours = {}
for row in csv.DictReader(open(f"{folder}/{cell}/points.csv")):
    if row["input"] == "A1" and row["input_edge"] == "rise" and row["state"] == "A2=1 B1=0 B2=0":
        ours[len(ours) + 1] = float(row["output_at_delay"]) - float(row["input_at_delay"])
if len(ours) != 49:
    sys.exit(f"points49: {len(ours)} points of the series in {folder}/{cell}/points.csv, expected 49")
differences = []
for number, delay in ours.items():
    text = open(f"{decks}/point{number:02d}.log").read()
    found = re.search(r"^delay\s*=\s*(\S+)", text, re.M)
    if not found:
        sys.exit(f"points49: no delay in {decks}/point{number:02d}.log")
    differences.append(abs(float(found.group(1)) - delay) / delay)
print(f"ngspice: {len(differences)} decks, delay within {100 * max(differences):.2g} % of unceff's at worst")
EOF
}

# CPU seconds (user plus system) of a command and its children, by the operating system's accounting
time_runs() {
  python3 - "$@" <<'EOF'
import resource, statistics, subprocess, sys
label, command = sys.argv[1], sys.argv[2:]
figures = []
for run in range(3):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
print(f"{label}: CPU seconds, median of 3: {statistics.median(figures):.1f} (runs "
      + ", ".join(f"{value:.1f}" for value in figures) + ")")
EOF
}

case "$mode" in
  prepare) prepare ;;
  unceff)
    rm -rf "$corner_folder/jobs"
    characterise
    ;;
  ngspice) run_ngspice ;;
  report) report ;;
  time)
    time_runs unceff bash "$0" unceff "$scratch"
    time_runs ngspice bash "$0" ngspice "$scratch"
    report
    ;;
  *)
    echo "points49: unknown mode $mode" >&2
    exit 2
    ;;
esac
