#!/usr/bin/env python3
"""The RC networks read back: every routed path's nets.csv against a second reading of its SPEF.

tools/spef_sums.py sums each *D_NET of the SPEF without unceff's code. The network's total capacitance must equal
both the SPEF's *D_NET figure and its sum of *CAP entries, and its sum of resistances the sum of *RES entries,
within 1e-9 relative. Run from the repository root after `unceff nets`.
"""
import csv
import glob
import os
import subprocess
import sys

SHARE = 1e-9


def close(ours, theirs):
    return abs(ours - theirs) <= SHARE * max(abs(ours), abs(theirs))


def main():
    folders = sorted(glob.glob("build/sky130_fd_sc_hd/*/paths/*/"))
    if not folders:
        print("FAIL nets read-back: no routed path under build/sky130_fd_sc_hd/*/paths")
        return 1
    failed = checked = 0
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        spef, nets = os.path.join(folder, name + ".spef"), os.path.join(folder, "nets.csv")
        for path in (spef, nets):
            if not os.path.isfile(path):
                print(f"FAIL {folder}: no {os.path.basename(path)}")
                failed += 1
        if failed:
            continue
        result = subprocess.run([sys.executable, "tools/spef_sums.py", spef], capture_output=True, text=True)
        if result.returncode != 0:
            print(f"FAIL {spef}: tools/spef_sums.py exited {result.returncode}: {result.stderr.strip()}")
            failed += 1
            continue
        sums = {row["net"]: row for row in csv.DictReader(result.stdout.splitlines())}
        with open(nets, newline="") as stream:
            rows = list(csv.DictReader(stream))
        if {row["net"] for row in rows} != set(sums):
            print(f"FAIL {nets}: nets {sorted(row['net'] for row in rows)} against the SPEF's {sorted(sums)}")
            failed += 1
            continue
        for row in rows:
            theirs = sums[row["net"]]
            pairs = [("D_NET total", float(row["spef_total"]), float(theirs["total_ff"]) * 1e-15),
                     ("capacitance", float(row["capacitance"]), float(theirs["cap_ff"]) * 1e-15),
                     ("capacitance against the D_NET total", float(row["capacitance"]), float(theirs["total_ff"]) * 1e-15),
                     ("resistance", float(row["resistance"]), float(theirs["res_ohm"]))]
            for what, ours, second in pairs:
                checked += 1
                if not close(ours, second):
                    print(f"FAIL {nets} net {row['net']}: {what} {ours:.12g} against {second:.12g}")
                    failed += 1
    print(f"nets read-back: {checked - failed} of {checked} figures of {len(folders)} paths agree within {SHARE:g}")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
