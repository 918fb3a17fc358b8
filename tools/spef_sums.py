#!/usr/bin/env python3
"""Prints each net of a SPEF file with its *D_NET total, the sum of its *CAP entries and the sum of its *RES entries."""

import argparse
import sys

CAP_UNITS_FF = {"PF": 1e3, "FF": 1.0}
RES_UNITS_OHM = {"OHM": 1.0, "KOHM": 1e3}
HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT"}


class Unreadable(Exception):
    pass


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise Unreadable(f"{where}: '{word}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise Unreadable(f"{where}: '{word}' is not a number")
    return value


def sums(path):
    """Rows of (net, total fF, capacitance fF, resistance ohm) in file order."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}") from error

    names = {}
    cap_scale = res_scale = None
    section = None
    net = None
    rows = []
    for line_number, text in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        words = text.split("//")[0].split()
        if not words:
            continue
        key = words[0]

        # inside a net
        if net is not None:
            if key == "*END" and len(words) == 1:
                rows.append(tuple(net))
                net = None
            elif key in ("*CONN", "*CAP", "*RES") and len(words) == 1:
                section = key
            elif section == "*CONN" and key in ("*P", "*I") and len(words) >= 3:
                pass
            elif section == "*CAP" and key.isdigit() and len(words) in (3, 4):
                net[2] += number(words[-1], where) * cap_scale
            elif section == "*RES" and key.isdigit() and len(words) == 4:
                net[3] += number(words[-1], where) * res_scale
            else:
                raise Unreadable(f"{where}: cannot parse '{text.strip()}' in net {net[0]}")
            continue

        # outside
        if key == "*D_NET" and len(words) == 3:
            if cap_scale is None or res_scale is None:
                raise Unreadable(f"{where}: *D_NET before the *C_UNIT and *R_UNIT lines")
            name = names.get(words[1], words[1])
            if words[1].startswith("*") and words[1] not in names:
                raise Unreadable(f"{where}: name map entry {words[1]} is not defined")
            net = [name, number(words[2], where) * cap_scale, 0.0, 0.0]
            section = None
        elif key == "*C_UNIT" and len(words) == 3 and words[2].upper() in CAP_UNITS_FF:
            cap_scale = number(words[1], where) * CAP_UNITS_FF[words[2].upper()]
        elif key == "*R_UNIT" and len(words) == 3 and words[2].upper() in RES_UNITS_OHM:
            res_scale = number(words[1], where) * RES_UNITS_OHM[words[2].upper()]
        elif key in ("*NAME_MAP", "*PORTS") and len(words) == 1:
            section = key
        elif key in HEADER:
            pass
        elif section == "*NAME_MAP" and len(words) == 2 and key.startswith("*") and key[1:].isdigit():
            names[key] = words[1]
        elif section == "*PORTS" and len(words) >= 2 and not (key.startswith("*") and not key[1:].isdigit()):
            pass
        else:
            raise Unreadable(f"{where}: cannot parse '{text.strip()}'")

    if net is not None:
        raise Unreadable(f"{path}: the file ends inside net {net[0]}, which has no *END")
    if not rows:
        raise Unreadable(f"{path}: no *D_NET")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spef", help="SPEF file")
    arguments = parser.parse_args(argv)
    try:
        rows = sums(arguments.spef)
    except Unreadable as error:
        print(f"spef_sums: {error}", file=sys.stderr)
        return 1
    print("net,total_ff,cap_ff,res_ohm")
    for name, total, capacitance, resistance in rows:
        print(f"{name},{total!r},{capacitance!r},{resistance!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
