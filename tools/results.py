#!/usr/bin/env python3
"""Writes doc/results_tables.md from a build folder and the sign-off report."""

import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liberty_tables  # noqa: E402

KIT_ERROR_CORNER = "ss_n40C_1v28"
REFERENCE_CORNER = "tt_025C_1v80"
CORNERS = (KIT_ERROR_CORNER, REFERENCE_CORNER)
TABLE_KINDS = liberty_tables.TABLE_NAMES
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
FIGURES_COLUMNS = ["cell", "input", "output", "state", "input_edge", "output_edge", "bench_edge", "slew", "load", "cl",
                   "delay", "transition", "cin", "cp", "cp_floor", "receiver_capacitance1", "receiver_capacitance2",
                   "liberty_receiver1", "liberty_receiver2", "ok", "reason"]
ARC_TABLE_SERIES = ["cell", "input", "output", "sense", "state", "input_edge"]
ARC_TABLE_FIGURES = ["cin", "cp", "cp_floor", "receiver_capacitance1", "receiver_capacitance2", "liberty_receiver1",
                     "liberty_receiver2"]
ARC_TABLE_COLUMNS = ARC_TABLE_SERIES + ["output_edge", "slew", "load"] + ARC_TABLE_FIGURES
# the liberty stage's left_out.txt marks a series it left out of the arc tables with these words
ARC_TABLE_LEFT_OUT = "left out of the arc tables"
# the least kit value a relative error is taken against, as sign-off takes it (1e-15 s)
LEAST_KIT_PS = 1e-3
# index text is rounded to ten digits, so the middle point and the kit's range are matched this closely
INDEX_TOLERANCE = 1e-6


class InputError(Exception):
    """An input that is missing or cannot be read; the message names the file and, where known, the line."""


def percentile(values, share):
    """Linear interpolation between ranked values, as numpy.percentile does by default."""
    if not values:
        raise ValueError("no values")
    ranked = sorted(values)
    position = share * (len(ranked) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ranked) - 1)
    return ranked[low] + (ranked[high] - ranked[low]) * (position - low)


def median(values):
    return percentile(values, 0.5)


def shown(path):
    """A path as the document shows it: under $PDK_ROOT, or relative to the working folder."""
    text = os.path.abspath(path)
    pdk = os.environ.get("PDK_ROOT")
    if pdk and (text == os.path.abspath(pdk) or text.startswith(os.path.abspath(pdk) + os.sep)):
        return "$PDK_ROOT" + text[len(os.path.abspath(pdk)):]
    relative = os.path.relpath(text)
    return text if relative.startswith("..") else relative


def written_at(path):
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M:%S UTC")


def need_file(path):
    if not os.path.isfile(path):
        raise InputError(f"{shown(path)} is missing")


def read_json(path):
    need_file(path)
    try:
        with open(path, encoding="utf-8") as stream:
            return json.load(stream)
    except (OSError, ValueError) as error:
        raise InputError(f"{shown(path)}: not readable JSON ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    return value


def percent(value):
    return f"{100 * value:+.1f} %"


def femto(value):
    return f"{value * 1e15:.3f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def short(cell, library):
    prefix = library + "__"
    return cell[len(prefix):] if cell.startswith(prefix) else cell


# kit error at tt_025C_1v80, from sign-off's reference rows

def csv_rows(path, columns):
    """(where, row as a dict) for each line of a CSV file whose header must be columns."""
    need_file(path)
    with open(path, encoding="utf-8", newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != columns:
            raise InputError(f"{shown(path)}:1: header is not {','.join(columns)}")
        for line, fields in enumerate(reader, start=2):
            where = f"{shown(path)}:{line}"
            if len(fields) != len(columns):
                raise InputError(f"{where}: {len(fields)} fields, expected {len(columns)}")
            yield where, dict(zip(columns, fields))


def read_reference(path):
    rows = []
    for where, row in csv_rows(path, REFERENCE_COLUMNS):
        row["own_ps"] = number(row["own_ps"], where)
        row["kit_ps"] = number(row["kit_ps"], where)
        if not (math.isfinite(row["own_ps"]) and math.isfinite(row["kit_ps"])):
            raise InputError(f"{where}: a value is not finite")
        rows.append(row)
    if not rows:
        raise InputError(f"{shown(path)} holds no entries")
    return rows


def reference_summary(rows):
    """{cell: {"all" or table kind: list of |own - kit| / |kit|}} over the four table kinds, and the count of
    entries of other kinds, which are left out."""
    errors, others = {}, 0
    for row in rows:
        if row["table"] not in TABLE_KINDS:
            others += 1
            continue
        error = abs(row["own_ps"] - row["kit_ps"]) / max(abs(row["kit_ps"]), LEAST_KIT_PS)
        cell = errors.setdefault(row["cell"], {})
        cell.setdefault("all", []).append(error)
        cell.setdefault(row["table"], []).append(error)
    return errors, others


def reference_section(signoff, library):
    path = os.path.join(signoff, "models", f"reference.{REFERENCE_CORNER}.csv")
    report = os.path.join(signoff, "report.json")
    errors, others = reference_summary(read_reference(path))
    if not errors:
        raise InputError(f"{shown(path)} holds no delay or transition entry")
    lines = []
    stamp = written_at(report) if os.path.isfile(report) else "missing"
    lines += [f"From `{shown(path)}`, written by the sign-off run of `{shown(report)}` ({stamp}). "
              "Each entry is one point of one of our delay or transition tables that lies inside the kit's table of the "
              "same arc, and its error is |ours − kit| / |kit|. The columns by table kind give the median and, in "
              "brackets, the count.", ""]
    rows = []
    for cell in sorted(errors):
        found = errors[cell]
        kinds = [f"{100 * median(found[kind]):.1f} % ({len(found[kind])})" if kind in found else "none"
                 for kind in TABLE_KINDS]
        rows.append([short(cell, library), len(found["all"]), f"{100 * median(found['all']):.1f} %", *kinds])
    lines += table(["Cell", "Entries", "Median", *TABLE_KINDS], rows)
    every = [error for found in errors.values() for error in found["all"]]
    lines += ["", f"Over all {len(every)} entries the median is {100 * median(every):.1f} %."]
    if others:
        lines += [f"Entries of other table kinds, such as constraints, are left out of this table ({others})."]
    return lines


# kit error at ss_n40C_1v28, per arc class

def kit_error(own_tables, kit_tables):
    """Errors (kit - ours) / ours at each of our index points that lies inside the matching kit table, by class
    (timing type, timing sense, output edge, delay or transition). Returns the classes, the count of our points
    outside the kit's range by class, and the tables that had no kit twin."""
    twins = {}
    for found in kit_tables:
        if not found.when:
            twins.setdefault((found.cell, found.pin, found.related_pin, found.timing_type, found.timing_sense,
                              found.table), found)
    classes, outside, lonely = {}, {}, []
    for own in own_tables:
        if own.when or own.table not in TABLE_KINDS:
            continue
        key = (own.timing_type, own.timing_sense, own.output_edge,
               "delay" if own.table.startswith("cell_") else "transition")
        twin = twins.get((own.cell, own.pin, own.related_pin, own.timing_type, own.timing_sense, own.table))
        if twin is None:
            lonely.append(own)
            continue
        for i, slew in enumerate(own.index_1 or [0.0]):
            for j, load in enumerate(own.index_2 or [0.0]):
                if not twin.covers(slew, load, INDEX_TOLERANCE):
                    outside[key] = outside.get(key, 0) + 1
                    continue
                ours = own.values[i][j]
                if ours == 0:
                    raise InputError(f"{own.where}: our value at slew {slew * 1e12:.4g} ps, load "
                                     f"{load * 1e15:.4g} fF is zero, so no relative error can be taken")
                classes.setdefault(key, []).append((twin.lookup(slew, load) - ours) / abs(ours))
    return classes, outside, lonely


def kit_error_section(build, library, pdk_root):
    own_path = os.path.join(build, library, KIT_ERROR_CORNER, "lib", f"unceff_{KIT_ERROR_CORNER}.lib")
    kit_path = os.path.join(pdk_root, "sky130A", "libs.ref", library, "lib", f"{library}__{KIT_ERROR_CORNER}.lib")
    need_file(own_path)
    need_file(kit_path)
    try:
        own_tables = liberty_tables.read_tables(own_path)
        cells = sorted({one.cell for one in own_tables})
        kit_tables = liberty_tables.read_tables(kit_path, cells)
    except liberty_tables.LibertyError as error:
        raise InputError(str(error)) from None
    if not own_tables:
        raise InputError(f"{shown(own_path)} holds no delay or transition table")
    classes, outside, lonely = kit_error(own_tables, kit_tables)
    if not classes:
        raise InputError(f"no point of {shown(own_path)} lies inside a kit table of the same arc")

    lines = [f"From `{shown(own_path)}` ({written_at(own_path)}) against the kit's `{shown(kit_path)}`. "
             "At this corner our tables come from direct ngspice runs, and it is the kit's table that is judged. "
             "At each of our index points that lies inside the kit table's index range, the kit's table is looked up "
             "by bilinear interpolation (OpenSTA's rule), and its error is (kit − ours) / ours. Only our "
             "unconditional arcs are compared, each with the kit's unconditional arc of the same pins, type and "
             "sense. This is a finding for our user and not a gate. P10 and P90 are the 10th and 90th percentiles.",
             ""]
    for kind, title in (("delay", "Delays"), ("transition", "Transitions")):
        rows = []
        for key in sorted(key for key in classes if key[3] == kind):
            values = classes[key]
            rows.append([key[0], key[1], key[2], percent(median(values)), percent(percentile(values, 0.1)),
                         percent(percentile(values, 0.9)), len(values), outside.get(key, 0)])
        lines += [f"### {title}", ""]
        if rows:
            lines += table(["Timing type", "Sense", "Output edge", "Median", "P10", "P90", "Points",
                            "Outside the kit's range"], rows)
        else:
            lines += [f"No {kind} table of ours has a point inside a kit table of the same arc."]
        lines += [""]
    if lonely:
        names = sorted({f"{short(one.cell, library)} {one.related_pin} to {one.pin}" for one in lonely})
        lines += ["These arcs of ours have no unconditional kit arc to compare with: " + ", ".join(names) + ".", ""]
    return lines[:-1]


# Cin and Cp at the middle point

def read_figures(path):
    rows = []
    for where, row in csv_rows(path, FIGURES_COLUMNS):
        if row["ok"] not in ("0", "1"):
            raise InputError(f"{where}: ok is '{row['ok']}', not 0 or 1")
        row["ok"] = row["ok"] == "1"
        for name in ("slew", "load", "cin", "cp", "cp_floor"):
            row[name] = number(row[name], where)
            if row["ok"] and not math.isfinite(row[name]):
                raise InputError(f"{where}: {name} is not finite on a good point")
        rows.append(row)
    return rows


def middle_of(axis, where):
    """The index point at the geometric mean of the axis's ends."""
    wanted = math.sqrt(axis[0] * axis[-1])
    for value in axis:
        if abs(value - wanted) <= INDEX_TOLERANCE * wanted:
            return value
    raise InputError(f"{where}: the geometric mean of the ends, {wanted:.6g}, is not an index point")


def read_grid(path):
    need_file(path)
    try:
        with open(path, "rb") as stream:
            grid = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{shown(path)}: {error}") from None
    slews, loads = grid.get("slew_ps"), grid.get("load_ff")
    if not isinstance(slews, list) or not slews or not isinstance(loads, dict) or not loads:
        raise InputError(f"{shown(path)}: slew_ps or load_ff is missing")
    for name, axis in [("slew_ps", slews), *((f"load_ff.{pin}", axis) for pin, axis in loads.items())]:
        if (not isinstance(axis, list) or not axis or not all(isinstance(value, (int, float)) and value > 0
                                                                for value in axis)):
            raise InputError(f"{shown(path)}: {name} is not a list of positive numbers")
    return [value * 1e-12 for value in slews], {pin: [value * 1e-15 for value in axis] for pin, axis in loads.items()}


def rail_capacitance(path, output):
    view = read_json(path)
    rails = view.get("railCapacitance")
    if not isinstance(rails, dict):
        raise InputError(f"{shown(path)}: railCapacitance is missing")
    values = [value for key, value in rails.items() if key.split(":")[0] == output]
    if not values or not all(isinstance(value, (int, float)) for value in values):
        raise InputError(f"{shown(path)}: no rail capacitance of output {output}")
    return sum(values)


def middle_rows(corner_folder, cell):
    """One row per series (input, output, side state, input edge) at the grid's middle slew and load."""
    folder = os.path.join(corner_folder, cell)
    grid_path = os.path.join(folder, "grid.toml")
    slews, loads = read_grid(grid_path)
    slew = middle_of(slews, f"{shown(grid_path)} slew_ps")
    figures = read_figures(os.path.join(folder, "figures.csv"))
    extract = os.path.join(corner_folder, "extract", f"{cell}.json")
    series = {}
    for row in figures:
        key = (row["input"], row["output"], row["state"], row["input_edge"])
        series.setdefault(key, None)
        if row["output"] not in loads:
            raise InputError(f"{shown(grid_path)}: no load axis for output {row['output']}")
        load = middle_of(loads[row["output"]], f"{shown(grid_path)} load_ff.{row['output']}")
        if abs(row["slew"] - slew) <= INDEX_TOLERANCE * slew and abs(row["load"] - load) <= INDEX_TOLERANCE * load:
            series[key] = row
    rows = []
    for key in sorted(series):
        found = series[key]
        load = middle_of(loads[key[1]], f"{shown(grid_path)} load_ff.{key[1]}")
        if found is None:
            values = ["no point"] * 3
        elif not found["ok"]:
            values = ["failed"] * 3
        else:
            values = [femto(found["cin"]), femto(found["cp"]), femto(found["cp_floor"])]
        rows.append([f"{slew * 1e12:.4g}", f"{load * 1e15:.4g}", *key[:2], key[2] or "none", key[3], *values,
                     femto(rail_capacitance(extract, key[1]))])
    if not rows:
        raise InputError(f"{shown(os.path.join(folder, 'figures.csv'))} holds no points")
    return rows


# arc-level Cin and Cp tables

def read_arc_tables(path):
    """{series key: rows} of the liberty stage's long-form arc tables, keyed as in ARC_TABLE_SERIES."""
    series = {}
    for where, row in csv_rows(path, ARC_TABLE_COLUMNS):
        for name in ["slew", "load", *ARC_TABLE_FIGURES]:
            row[name] = number(row[name], where)
            if not math.isfinite(row[name]):
                raise InputError(f"{where}: {name} is not finite")
        series.setdefault(tuple(row[name] for name in ARC_TABLE_SERIES), []).append(row)
    if not series:
        raise InputError(f"{shown(path)} holds no rows")
    return series


def near(value, wanted):
    return abs(value - wanted) <= INDEX_TOLERANCE * wanted


def arc_table_rows(corner_folder, corner, cells):
    """One row per arc, side state and input edge: the range of Cin and Cp over the grid, and Cin, Cp and both
    receiver capacitances at the grid's middle slew and load."""
    path = os.path.join(corner_folder, "lib", f"cin_cp_{corner}.csv")
    series = read_arc_tables(path)
    rows = []
    for cell in cells:
        keys = sorted(key for key in series if key[0] == cell)
        if not keys:
            raise InputError(f"{shown(path)} holds no series of {cell}")
        grid_path = os.path.join(corner_folder, cell, "grid.toml")
        slews, loads = read_grid(grid_path)
        slew = middle_of(slews, f"{shown(grid_path)} slew_ps")
        for key in keys:
            name = " ".join(key[1:3]) + f" state {key[4]} input {key[5]}"
            if key[2] not in loads:
                raise InputError(f"{shown(grid_path)}: no load axis for output {key[2]}")
            load = middle_of(loads[key[2]], f"{shown(grid_path)} load_ff.{key[2]}")
            found = series[key]
            middle = [row for row in found if near(row["slew"], slew) and near(row["load"], load)]
            if len(middle) != 1:
                raise InputError(f"{shown(path)}: {cell} {name} has {len(middle)} rows at the middle slew "
                                 f"{slew * 1e12:.4g} ps and load {load * 1e15:.4g} fF")
            ranges = {name: (min(row[name] for row in found), max(row[name] for row in found))
                      for name in ("cin", "cp")}
            rows.append([*key[1:5], key[5], f"{femto(ranges['cin'][0])} to {femto(ranges['cin'][1])}",
                         femto(middle[0]["cin"]), f"{femto(ranges['cp'][0])} to {femto(ranges['cp'][1])}",
                         femto(middle[0]["cp"]), femto(middle[0]["receiver_capacitance1"]),
                         femto(middle[0]["receiver_capacitance2"])])
    return rows


def arc_table_lines(build, library, cells, corner):
    corner_folder = os.path.join(build, library, corner)
    path = os.path.join(corner_folder, "lib", f"cin_cp_{corner}.csv")
    rows = []
    for cell in cells:
        rows += [[short(cell, library), *row] for row in arc_table_rows(corner_folder, corner, [cell])]
    lines = [f"From `{shown(path)}`.", ""] + table(
        ["Cell", "Input", "Output", "Sense", "Side state", "Input edge", "Cin over the grid", "Cin", "Cp over the grid",
         "Cp", "Receiver 1", "Receiver 2"], rows)
    left_out = os.path.join(corner_folder, "lib", "left_out.txt")
    need_file(left_out)
    missing = [line.strip() for line in pathlib.Path(left_out).read_text(encoding="utf-8").splitlines()
               if ARC_TABLE_LEFT_OUT in line]
    if missing:
        lines += ["", f"Series left out of the arc tables, from `{shown(left_out)}`:", ""]
        lines += [f"- {line}" for line in missing]
    return lines


# transient cost

def job_cost(corner_folder, cells):
    """{cell: [jobs, points, failed, seconds]} from the completion records of the characterise jobs."""
    folder = os.path.join(corner_folder, "jobs")
    if not os.path.isdir(folder):
        raise InputError(f"{shown(folder)} is missing")
    costs = {}
    for name in sorted(os.listdir(folder)):
        cell = name.rsplit(".", 1)[0]
        if cell not in cells:
            continue
        record = read_json(os.path.join(folder, name, "done.json"))
        where = shown(os.path.join(folder, name, "done.json"))
        values = []
        for key, kind in (("points", int), ("failed", int), ("seconds", float)):
            value = record.get(key) if isinstance(record, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and value != int(value)):
                raise InputError(f"{where}: {key} is missing or not a number")
            values.append(value)
        if values[0] <= 0 or values[1] < 0 or values[1] > values[0] or not values[2] > 0:
            raise InputError(f"{where}: points {values[0]}, failed {values[1]}, seconds {values[2]} do not fit")
        total = costs.setdefault(cell, [0, 0, 0, 0.0])
        total[0] += 1
        total[1] += int(values[0])
        total[2] += int(values[1])
        total[3] += values[2]
    missing = [cell for cell in cells if cell not in costs]
    if missing:
        raise InputError(f"{shown(folder)} holds no job record of {', '.join(missing)}")
    return costs


# the page

class Page:
    def __init__(self):
        self.lines, self.problems, self.sections = [], [], 0

    def section(self, heading, make):
        """A heading and the lines that make() returns, or the reason why they could not be made."""
        self.lines += [heading, ""]
        self.sections += 1
        try:
            self.lines += make() + [""]
        except InputError as error:
            self.problems.append(str(error))
            self.lines += [f"Not written, because {error}.", ""]


def capacitance_lines(build, library, cells, corner):
    corner_folder = os.path.join(build, library, corner)
    rows = []
    for cell in cells:
        rows += [[short(cell, library), *row] for row in middle_rows(corner_folder, cell)]
    return [f"From `{shown(corner_folder)}`.", ""] + table(
        ["Cell", "Slew (ps)", "Load (fF)", "Input", "Output", "Side state", "Input edge", "Cin", "Cp", "Cp floor",
         "Rail C"], rows)


def cost_lines(build, library, cells, corner):
    corner_folder = os.path.join(build, library, corner)
    found = job_cost(corner_folder, cells)
    rows = []
    for cell in cells:
        jobs, points, failed, seconds = found[cell]
        rows.append([short(cell, library), jobs, points, failed, f"{seconds:.1f}", f"{seconds / points:.3f}"])
    return [f"From `{shown(os.path.join(corner_folder, 'jobs'))}`.", ""] + table(
        ["Cell", "Jobs", "Points", "Failed", "Core seconds", "Seconds a point"], rows)


def build_page(build, signoff, config_path, pdk_root):
    config = tomllib.loads(pathlib.Path(config_path).read_text(encoding="utf-8"))
    library = config["kits"][config["kit"]]["library"]
    cells = config["cells"]
    report = os.path.join(signoff, "report.json")
    stamp = f"written {written_at(report)}" if os.path.isfile(report) else "not present"
    page = Page()
    page.lines += [f"Generated by tools/results.py from the build folder `{shown(build)}` and the sign-off report "
                   f"`{shown(report)}` ({stamp}). Do not edit it by hand.", "", "# Result tables", ""]

    page.section(f"## Kit error per cell at {REFERENCE_CORNER}", lambda: reference_section(signoff, library))
    page.section(f"## Kit error per arc class at {KIT_ERROR_CORNER}",
                 lambda: kit_error_section(build, library, pdk_root))

    page.lines += ["## Cin and Cp at the middle point", "",
                   "Each row is one series (input, output, side state and input edge) at its grid's middle slew and "
                   "load, the index point at the geometric mean of each axis's ends. The rail capacitance is the "
                   "extracted capacitance from the output to VPWR and VGND together. It is shown beside Cp and never "
                   "added into it. Capacitances are in fF.", ""]
    for corner in CORNERS:
        page.section(f"### {corner}", lambda: capacitance_lines(build, library, cells, corner))

    page.lines += ["## Arc-level Cin and Cp tables", "",
                   "Each row is one arc, side state and input edge of the liberty stage's arc tables. The ranges run "
                   "over every index point of the series. Cin, Cp and the two receiver capacitances (before and after "
                   "the input's delay threshold) are given at the grid's middle slew and load. Capacitances are in "
                   "fF.", ""]
    for corner in CORNERS:
        page.section(f"### {corner}", lambda: arc_table_lines(build, library, cells, corner))

    page.lines += ["## Transient cost per cell", "",
                   "From the completion record (done.json) of each characterise job. A job runs in one "
                   "single-threaded worker process, and its seconds are the elapsed time of its point loop, so they "
                   "are one core's time when every worker has a core to itself and more on a busier machine. The "
                   "clock starts once the worker has loaded its deck, so the model load of 8 to 10 s a job is not in "
                   "these seconds.", ""]
    for corner in CORNERS:
        page.section(f"### {corner}", lambda: cost_lines(build, library, cells, corner))
    return "\n".join(page.lines).rstrip("\n") + "\n", page


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the result tables of a build and its sign-off run.")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--signoff", default="build/signoff/unceff", help="sign-off output folder")
    parser.add_argument("--config", default="config/unceff.toml", help="unceff configuration")
    parser.add_argument("--out", default="doc/results_tables.md", help="page to write")
    options = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("results: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        text, page = build_page(options.build, options.signoff, options.config, pdk_root)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: cannot read the configuration {options.config}: {error}", file=sys.stderr)
        return 2
    pathlib.Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(options.out).write_text(text, encoding="utf-8")
    for problem in page.problems:
        print(f"results: {problem}", file=sys.stderr)
    print(f"results: wrote {options.out} with {page.sections - len(page.problems)} of {page.sections} tables")
    return 1 if page.problems else 0


if __name__ == "__main__":
    sys.exit(main())
