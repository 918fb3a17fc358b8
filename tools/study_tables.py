#!/usr/bin/env python3
"""Writes doc/study_tables.md from the size-ratio study of a build folder."""

import argparse
import csv
import math
import os
import pathlib
import re
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from results import median, shown, table  # noqa: E402

CORNERS = ("ss_n40C_1v28", "tt_025C_1v80")
TABLE_SLEW_PS = 500.0
SLEW_TOLERANCE = 1e-6
LIST_LIMIT = 30
NOT_MEASURED = "d2 and Cp2 not measured by the chain"

CHAIN_COLUMNS = ["experiment", "corner", "chain", "driver", "driver_copies", "cell", "receiver_copies", "input",
                 "output", "state", "stage1_edge", "stage2_edge", "output_edge", "bench_edge", "slew_in_ps", "load_ff",
                 "cl_ff", "ok", "reason", "cin1_ff", "cp1_ff", "cin2_ff", "cp2_ff", "d1_ps", "d2_ps", "total_ps",
                 "slew_mid_ps", "slew_out_ps"]
PREDICTION_COLUMNS = ["pin_capacitance_ff", "d1_liberty_ps", "d1_liberty_error", "cin_table_ff", "slew_table_ps",
                      "d1_cin_ps", "d1_cin_error", "rounds", "d2_table_ps", "d2_table_error", "slew_liberty_ps",
                      "slew_liberty_error", "slew_cin_error", "c1_table_ff", "c2_table_ff", "piecewise_rounds",
                      "d1_piecewise_ps", "d1_piecewise_error", "slew_piecewise_ps", "slew_piecewise_error", "note"]
# the summaries of E4_d1.csv that may be blank, each as points, median |error|, worst error and worst in ps
D1_SUMMARIES = ["piecewise", "slew_liberty", "slew_cin", "slew_piecewise"]
D1_COLUMNS = ["cell", "input_edge", "points", "liberty_median_abs_error", "liberty_worst_error", "liberty_worst_ps",
              "cin_points", "cin_median_abs_error", "cin_worst_error", "cin_worst_ps", "cin_closer"] + [
              f"{name}_{figure}" for name in D1_SUMMARIES
              for figure in ("points", "median_abs_error", "worst_error", "worst_ps")]
D2_COLUMNS = ["cell", "input_edge", "driver", "bench_edge", "points", "median_abs_error", "worst_error", "worst_ps"]

# column, heading, decimals
CHAIN_FIGURES = [("cin1_ff", "Cin1 (fF)", 3), ("cp1_ff", "Cp1 (fF)", 3), ("cin2_ff", "Cin2 (fF)", 3),
                 ("cp2_ff", "Cp2 (fF)", 3), ("d1_ps", "d1 (ps)", 1), ("d2_ps", "d2 (ps)", 1),
                 ("total_ps", "Total (ps)", 1)]
# the copies that each experiment steps, and whether its tables are split by CL
CHAIN_EXPERIMENTS = {"E1": ("receiver_copies", True), "E2": ("receiver_copies", False),
                     "E3": ("driver_copies", True)}
EDGE_ORDER = {"rise": 0, "fall": 1}


class InputError(Exception):
    """An input that is missing or cannot be read; the message names the file and, where known, the line."""
def worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes, as the study picks it."""
    if not values:
        raise ValueError("no values")
    found = values[0]
    for value in values[1:]:
        if abs(value) > abs(found):
            found = value
    return found


def percent(share):
    return f"{100 * share:.2f} %"


def signed_percent(share):
    return f"{100 * share:+.2f} %"

def edge_key(edge):
    return EDGE_ORDER.get(edge, len(EDGE_ORDER)), edge


# reading

class Row:
    def __init__(self, where, fields):
        self.where, self.fields = where, fields

    def text(self, name):
        return self.fields[name]

    def number(self, name):
        text = self.fields[name]
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{self.where}: {name} '{text}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{self.where}: {name} '{text}' is not finite")
        return value

    def count(self, name):
        text = self.fields[name]
        if not re.fullmatch(r"[0-9]+", text):
            raise InputError(f"{self.where}: {name} '{text}' is not a count")
        return int(text)


def read_csv(path, columns):
    """Rows of a CSV file whose header holds every one of columns; a file without rows fails."""
    if not os.path.isfile(path):
        raise InputError(f"{shown(path)} is missing")
    try:
        with open(path, encoding="utf-8", newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{shown(path)}: not readable ({error})") from None
    if not lines:
        raise InputError(f"{shown(path)} is empty")
    header = lines[0]
    if len(set(header)) != len(header):
        raise InputError(f"{shown(path)}:1: a column is named twice")
    missing = [name for name in columns if name not in header]
    if missing:
        raise InputError(f"{shown(path)}:1: no column {', '.join(missing)}")
    rows = []
    for line, fields in enumerate(lines[1:], start=2):
        where = f"{shown(path)}:{line}"
        if len(fields) != len(header):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(header)}")
        rows.append(Row(where, dict(zip(header, fields))))
    if not rows:
        raise InputError(f"{shown(path)} holds no rows")
    return rows


def read_chains(path, experiment, corner, predictions=False):
    """Chain points of one experiment and corner, with the figures of every good point as numbers."""
    rows = read_csv(path, CHAIN_COLUMNS + (PREDICTION_COLUMNS if predictions else []))
    for row in rows:
        for name, wanted in (("experiment", experiment), ("corner", corner)):
            if row.text(name) != wanted:
                raise InputError(f"{row.where}: {name} is '{row.text(name)}', expected {wanted}")
        if row.text("ok") not in ("0", "1"):
            raise InputError(f"{row.where}: ok is '{row.text('ok')}', not 0 or 1")
        row.ok = row.text("ok") == "1"
        row.driver_copies = row.count("driver_copies")
        row.receiver_copies = row.count("receiver_copies")
        row.slew, row.cl = row.number("slew_in_ps"), row.number("cl_ff")
        row.load = row.number("load_ff")
        row.values = {}
        if not row.ok:
            if not row.text("reason"):
                raise InputError(f"{row.where}: a failed point without a reason")
            continue
        row.measured = not predictions or NOT_MEASURED not in row.text("note")
        names = ["cin1_ff", "cp1_ff", "cin2_ff", "d1_ps", "slew_mid_ps"]
        if row.measured:
            names += ["cp2_ff", "d2_ps", "total_ps", "slew_out_ps"]
        if predictions:
            names += ["pin_capacitance_ff", "d1_liberty_ps", "d1_liberty_error", "slew_liberty_ps",
                      "slew_liberty_error"]
            if row.measured:
                names += ["d2_table_ps", "d2_table_error"]
            row.settled = row.text("d1_cin_ps") != ""
            if row.settled:
                names += ["d1_cin_ps", "d1_cin_error", "slew_table_ps", "slew_cin_error"]
            elif not row.text("note"):
                raise InputError(f"{row.where}: no d1 with the arc-level Cin and no note saying why")
            row.piecewise = row.text("d1_piecewise_ps") != ""
            if row.piecewise:
                names += ["c1_table_ff", "c2_table_ff", "d1_piecewise_ps", "d1_piecewise_error", "slew_piecewise_ps",
                          "slew_piecewise_error"]
            elif not row.text("note"):
                raise InputError(f"{row.where}: no d1 with receiver capacitances 1 and 2 and no note saying why")
        for name in names:
            row.values[name] = row.number(name)
    return rows


def read_d1(path):
    rows = read_csv(path, D1_COLUMNS)
    found = {}
    for row in rows:
        key = (row.text("cell"), row.text("input_edge"))
        if key in found:
            raise InputError(f"{row.where}: a second row of {' '.join(key)}")
        row.points, row.cin_points, row.closer = row.count("points"), row.count("cin_points"), row.count("cin_closer")
        if row.points == 0 or row.cin_points > row.points or row.closer > row.cin_points:
            raise InputError(f"{row.where}: points {row.points}, cin_points {row.cin_points} and cin_closer "
                             f"{row.closer} do not fit")
        row.liberty = [row.number(name) for name in ("liberty_median_abs_error", "liberty_worst_error",
                                                     "liberty_worst_ps")]
        names = ("cin_median_abs_error", "cin_worst_error", "cin_worst_ps")
        if row.cin_points:
            row.cin = [row.number(name) for name in names]
        elif any(row.text(name) for name in names):
            raise InputError(f"{row.where}: figures of the arc-level Cin without a point")
        else:
            row.cin = None
        row.summaries = {}
        for name in D1_SUMMARIES:
            points = row.count(f"{name}_points")
            names = [f"{name}_{figure}" for figure in ("median_abs_error", "worst_error", "worst_ps")]
            if points > row.points:
                raise InputError(f"{row.where}: {name}_points {points} is more than points {row.points}")
            if points:
                row.summaries[name] = (points, [row.number(column) for column in names])
            elif any(row.text(column) for column in names):
                raise InputError(f"{row.where}: figures of {name} without a point")
            else:
                row.summaries[name] = (0, None)
        found[key] = row
    return found


def read_d2(path):
    rows = read_csv(path, D2_COLUMNS)
    found = {}
    for row in rows:
        key = (row.text("cell"), row.text("input_edge"), row.text("driver"))
        if key in found:
            raise InputError(f"{row.where}: a second row of {' '.join(key)}")
        row.points = row.count("points")
        if row.points == 0:
            raise InputError(f"{row.where}: no points")
        row.figures = [row.number(name) for name in ("median_abs_error", "worst_error", "worst_ps")]
        found[key] = row
    return found


# E1 to E3

def chain_tables(path, rows, experiment, corner, short):
    """One table a stage 1 input edge, and for E1 and E3 a CL, at the table slew, with the ratio of 5 copies to 1."""
    stepped, by_cl = CHAIN_EXPERIMENTS[experiment]
    chosen = [row for row in rows if abs(row.slew - TABLE_SLEW_PS) <= SLEW_TOLERANCE * TABLE_SLEW_PS]
    if not chosen:
        raise InputError(f"{shown(path)} holds no point at {TABLE_SLEW_PS:g} ps input slew")
    groups = {}
    for row in chosen:
        key = (row.text("stage1_edge"), row.cl if by_cl else None)
        copies = getattr(row, stepped)
        group = groups.setdefault(key, {})
        if copies in group:
            raise InputError(f"{row.where}: a second point of {copies} copies, stage 1 {key[0]}"
                             + (f", CL {row.cl:g} fF" if by_cl else ""))
        group[copies] = row

    lines = []
    for key in sorted(groups, key=lambda key: (edge_key(key[0]), key[1] or 0)):
        group = groups[key]
        missing = [copies for copies in (1, 5) if copies not in group]
        if missing:
            raise InputError(f"{shown(path)} holds no point of {' or '.join(map(str, missing))} copies at "
                             f"{TABLE_SLEW_PS:g} ps, stage 1 {key[0]}" + (f", CL {key[1]:g} fF" if by_cl else ""))
        header = ["Copies"] + ([] if by_cl else ["CL (fF)"]) + [heading for _, heading, _ in CHAIN_FIGURES]
        body, reasons = [], []
        for copies in sorted(group):
            row = group[copies]
            cells = [copies] + ([] if by_cl else [f"{row.cl:g}"])
            if row.ok:
                cells += [f"{row.values[name]:.{decimals}f}" for name, _, decimals in CHAIN_FIGURES]
            else:
                cells += ["failed"] * len(CHAIN_FIGURES)
                reasons.append(f"{copies} copies: {row.text('reason')}")
            body.append(cells)
        one, five = group[1], group[5]
        ratio = ["5 / 1"] + ([] if by_cl else [f"{five.cl / one.cl:.3f}"])
        for name, _, _ in CHAIN_FIGURES:
            if not (one.ok and five.ok):
                ratio.append("failed")
            elif one.values[name] == 0:
                ratio.append("none")
            else:
                ratio.append(f"{five.values[name] / one.values[name]:.3f}")
        body.append(ratio)

        copied = "stage 1" if stepped == "driver_copies" else "stage 2"
        load = f"CL {key[1]:g} fF" if by_cl else f"CL {one.cl / one.receiver_copies:g} fF a copy"
        lines += [f"### {experiment} at {corner}, stage 1 {key[0]}, {load}", "",
                  f"{short(one.text('driver'))} into {short(one.text('cell'))}, copies of {copied}, "
                  f"{TABLE_SLEW_PS:g} ps input slew.", ""]
        lines += table(header, body)
        if reasons:
            lines += ["", "Failed points: " + "; ".join(reasons) + "."]
        lines += [""]
    return lines


# E4

def d1_errors(rows):
    """Errors of d1 and of stage 2's input slew under (a), (b) and (c), relative and in ps, and the count where (b)
    is closer than (a), over the good rows."""
    found = {name: [] for name in ("liberty", "liberty_ps", "cin", "cin_ps", "piecewise", "piecewise_ps",
                                   "slew_liberty", "slew_liberty_ps", "slew_cin", "slew_cin_ps", "slew_piecewise",
                                   "slew_piecewise_ps")}
    found["closer"] = 0

    def add(name, error, predicted, measured):
        found[name].append(error)
        found[name + "_ps"].append(predicted - measured)

    for row in rows:
        if not row.ok:
            continue
        values = row.values
        add("liberty", values["d1_liberty_error"], values["d1_liberty_ps"], values["d1_ps"])
        add("slew_liberty", values["slew_liberty_error"], values["slew_liberty_ps"], values["slew_mid_ps"])
        if row.settled:
            add("cin", values["d1_cin_error"], values["d1_cin_ps"], values["d1_ps"])
            add("slew_cin", values["slew_cin_error"], values["slew_table_ps"], values["slew_mid_ps"])
            found["closer"] += abs(values["d1_cin_error"]) < abs(values["d1_liberty_error"])
        if row.piecewise:
            add("piecewise", values["d1_piecewise_error"], values["d1_piecewise_ps"], values["d1_ps"])
            add("slew_piecewise", values["slew_piecewise_error"], values["slew_piecewise_ps"], values["slew_mid_ps"])
    return found


def summary_cells(errors, errors_ps):
    """Points, median |error|, worst error and worst in ps of one prediction, or none without a point."""
    if not errors:
        return [0] + ["none"] * 3
    return [len(errors), percent(median([abs(value) for value in errors])), signed_percent(worst(errors)),
            f"{worst(errors_ps):+.2f}"]


def row_cells(summary):
    points, figures = summary
    if not points:
        return [0] + ["none"] * 3
    return [points, percent(figures[0]), signed_percent(figures[1]), f"{figures[2]:+.2f}"]


def e4_counts(rows):
    """Good points per cell and edge: all, with (b), with (c)."""
    counts = {}
    for row in rows:
        if row.ok:
            count = counts.setdefault((row.text("cell"), row.text("stage2_edge")), [0, 0, 0])
            count[0] += 1
            count[1] += row.settled
            count[2] += row.piecewise
    return counts


def check_counts(d1_path, summary, counts):
    extra = sorted(set(counts) - set(summary))
    if extra:
        raise InputError(f"{shown(d1_path)} holds no row of {' '.join(extra[0])}, which E4.csv has good points of")
    for key, row in summary.items():
        have = counts.get(key, [0, 0, 0])
        if have[:2] != [row.points, row.cin_points]:
            raise InputError(f"{row.where}: {row.points} points and {row.cin_points} with the arc-level Cin, but "
                             f"E4.csv has {have[0]} and {have[1]}")
        wanted = {"piecewise": have[2], "slew_liberty": have[0], "slew_cin": have[1], "slew_piecewise": have[2]}
        for name, count in wanted.items():
            if row.summaries[name][0] != count:
                raise InputError(f"{row.where}: {row.summaries[name][0]} points of {name}, but E4.csv has {count}")


def d1_total(path, rows):
    found = d1_errors(rows)
    if not found["liberty"]:
        raise InputError(f"{shown(path)} holds no good point")
    cells = summary_cells(found["liberty"], found["liberty_ps"]) + summary_cells(found["cin"], found["cin_ps"])
    return cells + [found["closer"]] + summary_cells(found["piecewise"], found["piecewise_ps"])


def d1_lines(path, d1_path, summary, rows, short):
    check_counts(d1_path, summary, e4_counts(rows))
    body = []
    for key in sorted(summary, key=lambda key: (key[0], edge_key(key[1]))):
        row = summary[key]
        cells = [short(key[0]), key[1], row.points, percent(row.liberty[0]), signed_percent(row.liberty[1]),
                 f"{row.liberty[2]:+.2f}", row.cin_points]
        if row.cin:
            cells += [percent(row.cin[0]), signed_percent(row.cin[1]), f"{row.cin[2]:+.2f}"]
        else:
            cells += ["none"] * 3
        body.append(cells + [row.closer] + row_cells(row.summaries["piecewise"]))
    body.append(["all", "both"] + d1_total(path, rows))
    return table(["Cell", "Edge", "Points", "(a) median", "(a) worst", "(a) worst (ps)", "(b) points", "(b) median",
                  "(b) worst", "(b) worst (ps)", "(b) closer", "(c) points", "(c) median", "(c) worst",
                  "(c) worst (ps)"], body)


def slew_lines(path, d1_path, summary, rows, short):
    """Stage 2's input slew under (a), (b) and (c) against the chain, per cell and edge and over every point."""
    check_counts(d1_path, summary, e4_counts(rows))
    names = ("slew_liberty", "slew_cin", "slew_piecewise")
    body = []
    for key in sorted(summary, key=lambda key: (key[0], edge_key(key[1]))):
        cells = [short(key[0]), key[1]]
        for name in names:
            cells += row_cells(summary[key].summaries[name])
        body.append(cells)
    found = d1_errors(rows)
    if not found["slew_liberty"]:
        raise InputError(f"{shown(path)} holds no good point")
    total = ["all", "both"]
    for name in names:
        total += summary_cells(found[name], found[name + "_ps"])
    body.append(total)
    header = ["Cell", "Edge"]
    for model in ("(a)", "(b)", "(c)"):
        header += [f"{model} points", f"{model} median", f"{model} worst", f"{model} worst (ps)"]
    return table(header, body)


def d2_lines(d2_path, summary, rows, short):
    counts, edges = {}, set()
    for row in rows:
        if row.ok and row.measured:
            key = (row.text("cell"), row.text("stage2_edge"), row.text("driver"))
            counts[key] = counts.get(key, 0) + 1
            edges.add(row.text("bench_edge"))
    extra = sorted(set(counts) - set(summary))
    if extra:
        raise InputError(f"{shown(d2_path)} holds no row of {' '.join(extra[0])}, which E4.csv has measured points "
                         "of")
    body = []
    for key in sorted(summary, key=lambda key: (key[0], edge_key(key[1]), key[2])):
        row = summary[key]
        if counts.get(key, 0) != row.points:
            raise InputError(f"{row.where}: {row.points} points, but E4.csv has {counts.get(key, 0)}")
        if edges != {row.text("bench_edge")}:
            raise InputError(f"{row.where}: library edge {row.text('bench_edge')}, but E4.csv drives stage 1 with "
                             f"{', '.join(sorted(edges))}")
        body.append([short(key[0]), key[1], short(key[2]), row.text("bench_edge"), row.points,
                     percent(row.figures[0]), signed_percent(row.figures[1]), f"{row.figures[2]:+.2f}"])
    return table(["Cell", "Edge", "Driver", "Library edge", "Points", "Median", "Worst", "Worst (ps)"], body)


def driver_lines(path, rows, short):
    drivers = {}
    for row in rows:
        if not row.ok:
            continue
        found = drivers.setdefault(row.text("driver"), {"liberty": [], "cin": [], "piecewise": [], "d2": []})
        found["liberty"].append(abs(row.values["d1_liberty_error"]))
        if row.settled:
            found["cin"].append(abs(row.values["d1_cin_error"]))
        if row.piecewise:
            found["piecewise"].append(abs(row.values["d1_piecewise_error"]))
        if row.measured:
            found["d2"].append(abs(row.values["d2_table_error"]))
    if not drivers:
        raise InputError(f"{shown(path)} holds no good point")
    body = []
    for driver in sorted(drivers):
        cells = [short(driver)]
        for name in ("liberty", "cin", "piecewise", "d2"):
            values = drivers[driver][name]
            cells += [len(values), percent(median(values)) if values else "none"]
        body.append(cells)
    return table(["Driver", "Points", "d1 (a) median", "(b) points", "d1 (b) median", "(c) points", "d1 (c) median",
                  "d2 points", "d2 median"], body)


def left_out_lines(rows, short):
    """Counts of the three-state points, the failed points and the points without d1 (b), each listed below
    LIST_LIMIT rows and otherwise counted by cell."""
    kinds = [
        ("Three-state points whose d2 and Cp2 the chain does not measure",
         [row for row in rows if row.ok and not row.measured], lambda row: NOT_MEASURED),
        ("Failed points (ok = 0)", [row for row in rows if not row.ok], lambda row: row.text("reason")),
        ("Good points without d1 (b), the prediction with the arc-level Cin",
         [row for row in rows if row.ok and not row.settled], lambda row: row.text("note")),
        ("Good points without d1 (c), the prediction with receiver capacitances 1 and 2",
         [row for row in rows if row.ok and not row.piecewise], lambda row: row.text("note")),
    ]
    lines = []
    for title, found, reason in kinds:
        lines += [f"{title}: {len(found)}.", ""]
        if not found:
            continue
        if len(found) < LIST_LIMIT:
            body = [[short(row.text("cell")), row.text("input"), row.text("stage2_edge"), short(row.text("driver")),
                     f"{row.slew:g}", f"{row.load:g}", reason(row)] for row in found]
            lines += table(["Cell", "Input", "Edge", "Driver", "Slew (ps)", "Load (fF)", "Reason"], body)
        else:
            cells = {}
            for row in found:
                cells[row.text("cell")] = cells.get(row.text("cell"), 0) + 1
            lines += table(["Cell", "Points"], [[short(cell), cells[cell]] for cell in sorted(cells)])
        lines += [""]
    return lines[:-1]


# the page

def build_page(build, library, commit, command):
    def short(cell):
        prefix = library + "__"
        return cell[len(prefix):] if cell.startswith(prefix) else cell

    folders = {corner: os.path.join(build, library, corner, "study") for corner in CORNERS}
    lines = [f"Generated by `{command}` from the build folder `{shown(build)}` at commit {commit}. "
             "Do not edit it by hand.", "", "# Size-ratio study tables", "",
             "The figures are those of the size-ratio study in doc/design.rst, taken from each corner's study "
             "folder. Capacitances are in fF and times in ps.", "",
             f"## Two-stage chains at {TABLE_SLEW_PS:g} ps", "",
             "Each table steps the copies of one stage at one input edge of stage 1. The last row is the ratio of "
             "each figure at 5 copies to that at 1 copy. E1 keeps CL fixed, E2 scales CL with the copies of "
             "stage 2, and E3 copies stage 1.", ""]
    for experiment in CHAIN_EXPERIMENTS:
        for corner in CORNERS:
            path = os.path.join(folders[corner], f"{experiment}.csv")
            if experiment != "E1" and not os.path.exists(path):
                lines += [f"{experiment} was not run at {corner} in this build (no {experiment}.csv).", ""]
                continue
            lines += chain_tables(path, read_chains(path, experiment, corner), experiment, corner, short)

    e4 = {}
    for corner in CORNERS:
        path = os.path.join(folders[corner], "E4.csv")
        rows = read_chains(path, "E4", corner, predictions=True)
        d1_path = os.path.join(folders[corner], "E4_d1.csv")
        d2_path = os.path.join(folders[corner], "E4_d2.csv")
        e4[corner] = (path, rows, d1_path, read_d1(d1_path), d2_path, read_d2(d2_path))

    lines += ["## E4 d1 against the chain", "",
              "d1 (a) is predicted from the driver's delay table at the receiver's Liberty pin capacitance, and "
              "d1 (b) at the Cin of the receiver's own arc-level table. d1 (c) takes the receiver as two pieces split "
              "at its delay threshold, receiver capacitances 1 and 2 of its arc-level tables, and looks the delay up "
              "at the load seen up to the driver's delay threshold, as unceff's own stage delay calculation does. "
              "Errors are (predicted − chain) / chain. The "
              "worst is the error of largest magnitude, and the worst in ps is the largest difference in ps, which "
              "can lie at another point. The rows per cell and edge come from E4_d1.csv, and the last row is taken "
              "again over every point of E4.csv.", ""]
    for corner in CORNERS:
        path, rows, d1_path, d1, _, _ = e4[corner]
        lines += [f"### E4 d1 at {corner}", ""] + d1_lines(path, d1_path, d1, rows, short) + [""]

    lines += ["## E4 stage 2 input slew against the chain", "",
              "The slew into stage 2 is the driver's transition table at the pin capacitance under (a) and at the "
              "settled Cin under (b). Under (c) it is the table's slew at the load seen from the lower slew "
              "threshold to the delay threshold and at the load seen from there to the upper one, weighted by the "
              "shares of the slew span on either side. The chain's figure is the slew it measures at stage 2's "
              "input. The rows come from E4_d1.csv and the last row is taken again over every point of E4.csv.", ""]
    for corner in CORNERS:
        path, rows, d1_path, d1, _, _ = e4[corner]
        lines += [f"### E4 stage 2 input slew at {corner}", ""] + slew_lines(path, d1_path, d1, rows, short) + [""]

    lines += ["## E4 d2 against the chain", "",
              "d2 is predicted from stage 2's own delay table at the slew measured at its input, per cell, edge and "
              "driver, from E4_d2.csv. The library edge is the input edge that the tables were simulated with.", ""]
    for corner in CORNERS:
        _, rows, _, _, d2_path, d2 = e4[corner]
        lines += [f"### E4 d2 at {corner}", ""] + d2_lines(d2_path, d2, rows, short) + [""]

    lines += ["## E4 by driver", "", "Median |error| of each prediction over every cell, from E4.csv.", ""]
    for corner in CORNERS:
        lines += [f"### E4 by driver at {corner}", ""] + driver_lines(e4[corner][0], e4[corner][1], short) + [""]

    lines += ["## E4 points not measured or left out", "",
              f"Each kind is listed point by point below {LIST_LIMIT} points and counted by cell above.", ""]
    for corner in CORNERS:
        lines += [f"### E4 left out at {corner}", ""] + left_out_lines(e4[corner][1], short) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def write_atomic(path, text):
    folder = pathlib.Path(path).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".study_tables.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the size-ratio study's tables of a build folder.")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--library", default="sky130_fd_sc_hd", help="library folder under the build folder")
    parser.add_argument("--commit", required=True, help="commit that the build was made from")
    parser.add_argument("--out", default="doc/study_tables.md", help="page to write")
    options = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", options.commit):
        print(f"study_tables: '{options.commit}' is not a commit hash", file=sys.stderr)
        return 2
    command = f"python3 tools/study_tables.py --build {options.build} --commit {options.commit}"
    if options.library != parser.get_default("library"):
        command += f" --library {options.library}"
    try:
        text = build_page(options.build, options.library, options.commit, command)
    except InputError as error:
        print(f"study_tables: {error}", file=sys.stderr)
        print(f"study_tables: {options.out} not written", file=sys.stderr)
        return 1
    write_atomic(options.out, text)
    print(f"study_tables: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
