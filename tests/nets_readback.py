#!/usr/bin/env python3
"""The RC networks read back: every routed path's nets.csv against a second reading of its SPEF.

tools/spef_sums.py sums each *D_NET of the SPEF without unceff's code. The network's capacitance must equal the
sum of the net's *CAP entries, the total it keeps the *D_NET figure, and its sum of resistances the sum of *RES
entries, each within 1e-9 relative. OpenRCX prints every value to six digits, so the *D_NET figure and the sum of
*CAP entries differ by up to a few parts in a million, and the two are compared within 1e-5.
"""
import csv
import glob
import os
import subprocess
import sys

SHARE = 1e-9
# the D_NET figure against the sum of *CAP entries, six printed digits each
PRINTED = 1e-5


def close(ours, theirs, share=SHARE):
    return abs(ours - theirs) <= share * max(abs(ours), abs(theirs))


SUMS = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools", "spef_sums.py")


def main(build="build/sky130_fd_sc_hd"):
    folders = sorted(glob.glob(os.path.join(build, "*", "paths", "*", "")))
    if not folders:
        print(f"FAIL nets read-back: no routed path under {build}/*/paths")
        return 1
    failed = checked = 0
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        spef, nets = os.path.join(folder, name + ".spef"), os.path.join(folder, "nets.csv")
        missing = [path for path in (spef, nets) if not os.path.isfile(path)]
        for path in missing:
            print(f"FAIL {folder}: no {os.path.basename(path)}")
            failed += 1
        if missing:
            continue
        result = subprocess.run([sys.executable, SUMS, spef], capture_output=True, text=True)
        if result.returncode != 0:
            print(f"FAIL {spef}: tools/spef_sums.py exited {result.returncode}: {result.stderr.strip()}")
            failed += 1
            continue
        sums = {row["net"]: row for row in csv.DictReader(result.stdout.splitlines())}
        with open(nets, newline="") as stream:
            rows = list(csv.DictReader(stream))
        columns = {"net", "spef_total", "capacitance", "resistance"}
        if not rows or not columns <= set(rows[0]):
            print(f"FAIL {nets}: no rows, or not the columns {sorted(columns)}")
            failed += 1
            continue
        if {row["net"] for row in rows} != set(sums):
            print(f"FAIL {nets}: nets {sorted(row['net'] for row in rows)} against the SPEF's {sorted(sums)}")
            failed += 1
            continue
        for row in rows:
            theirs = sums[row["net"]]
            pairs = [("D_NET total", float(row["spef_total"]), float(theirs["total_ff"]) * 1e-15, SHARE),
                     ("capacitance", float(row["capacitance"]), float(theirs["cap_ff"]) * 1e-15, SHARE),
                     ("resistance", float(row["resistance"]), float(theirs["res_ohm"]), SHARE),
                     ("capacitance against the D_NET total", float(row["capacitance"]),
                      float(theirs["total_ff"]) * 1e-15, PRINTED)]
            for what, ours, second, share in pairs:
                checked += 1
                if not close(ours, second, share):
                    print(f"FAIL {nets} net {row['net']}: {what} {ours:.12g} against {second:.12g}")
                    failed += 1
    print(f"nets read-back: {checked - failed} of {checked} figures of {len(folders)} paths agree")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
