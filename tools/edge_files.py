#!/usr/bin/env python3
"""Checks that the benches, the sign-off and every written library take the same input edge."""

import argparse
import math
import pathlib
import sys
import tomllib

import liberty_tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
SHAPE_FILE = "config/edge.toml"
CONFIG_FILE = "config/unceff.toml"
SIGNOFF_FILE = "signoff/unceff.toml"
RAMP = [(0.0, 0.0), (0.5, 0.5), (1.0, 1.0)]

# Times are written with ten significant digits, so a row read back keeps its shape to far better than this.
ROW_TOLERANCE = 1e-7


class CannotRun(Exception):
    pass


def _toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise CannotRun(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CannotRun(f"{path}: {error}") from None


def read_shape(path):
    """The (time, share) pairs of a shape file. It is included by the sign-off, so it may hold [models] waveform
    and nothing else."""
    data = _toml(path)
    models = data.get("models", {})
    extra = sorted(set(data) - {"models"}) + sorted(f"models.{key}" for key in set(models) - {"waveform"})
    if extra:
        raise CannotRun(f"{path}: holds {', '.join(extra)}, but a shape file may hold only [models] waveform")
    waveform = models.get("waveform")
    if not isinstance(waveform, list) or len(waveform) < 2:
        raise CannotRun(f"{path}: no [models] waveform list of at least two points")
    points = []
    for number, pair in enumerate(waveform, 1):
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in pair)):
            raise CannotRun(f"{path}: waveform entry {number} is not a pair of numbers")
        points.append((float(pair[0]), float(pair[1])))
    if points[0][1] != 0 or points[-1][1] != 1:
        raise CannotRun(f"{path}: the waveform does not run from share 0 to share 1")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise CannotRun(f"{path}: the waveform's times and shares do not both rise")
    return points


def _includes(signoff):
    value = signoff.get("include", [])
    return [value] if isinstance(value, str) else list(value)


def configured_edge(root):
    """The configuration's edge kind and its shape file relative to root (None for a ramp)."""
    edge = _toml(root / CONFIG_FILE).get("edge", {})
    kind = edge.get("kind", "ramp")
    if kind == "ramp":
        return kind, None
    if kind != "driver" or not isinstance(edge.get("shape"), str):
        raise CannotRun(f"{root / CONFIG_FILE}: [edge] is neither a ramp nor a driver with a shape file")
    shape = pathlib.Path(edge["shape"])
    shape = (root / shape).resolve() if not shape.is_absolute() else shape.resolve()
    return kind, shape


def file_problems(root):
    """Problems of the three files that name the edge: the configuration's [edge], the shape file and the
    sign-off's include."""
    problems = []
    kind, shape = configured_edge(root)
    committed = (root / SHAPE_FILE).resolve()

    # every file of the sign-off that gives it an edge
    signoff_path = root / SIGNOFF_FILE
    signoff = _toml(signoff_path)
    givers = []
    if "waveform" in signoff.get("models", {}):
        givers.append(signoff_path.resolve())
    for include in _includes(signoff):
        path = (root / include).resolve()
        if not path.is_file():
            problems.append(f"{SIGNOFF_FILE} includes {include}, which does not exist")
            continue
        if "waveform" in _toml(path).get("models", {}):
            givers.append(path)

    def shown(path):
        return str(path.relative_to(root.resolve())) if path.is_relative_to(root.resolve()) else str(path)

    if kind == "ramp":
        for path in givers:
            problems.append(f"the configuration's edge is a ramp, but the sign-off takes [models] waveform from "
                            f"{shown(path)}")
        return problems

    if shape != committed:
        problems.append(f"the configuration's edge shape is {shown(shape)}, not {SHAPE_FILE}")
    if not committed.is_file():
        problems.append(f"{SHAPE_FILE} is missing, and the configuration's edge is driver")
    else:
        read_shape(committed)
    if committed not in givers:
        problems.append(f"{SIGNOFF_FILE} does not include {SHAPE_FILE}, so the sign-off simulates a ramp")
    for path in givers:
        if path != committed:
            problems.append(f"the sign-off takes [models] waveform from {shown(path)} as well as {SHAPE_FILE}")
    return problems


def _numbers(texts, where):
    values = []
    for text in texts:
        for word in text.replace(",", " ").split():
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{where}: '{word}' is not a finite number")
            values.append(value)
    return values


def _interpolate(points, share):
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if s0 <= share <= s1:
            return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
    raise CannotRun(f"share {share} is outside the edge")


def library_problems(path, shape):
    """Problems of one written library against the edge: shape is the list of (time, share) pairs, or None for a
    ramp. Every cell must name a normalized_driver_waveform of the library for both edges, and each row of it must
    be the edge stretched so that its time between the library's slew thresholds is the row's slew."""
    try:
        library = liberty_tables.read_library(path, cells=None)
    except liberty_tables.LibertyError as error:
        raise CannotRun(str(error)) from None
    where = str(path)
    attribute = library.attributes.get
    try:
        derate = float(attribute("slew_derate_from_library", "1"))
        spans = {edge: [float(attribute(f"slew_{level}_threshold_pct_{edge}")) / 100 for level in ("lower", "upper")]
                 for edge in ("rise", "fall")}
    except (TypeError, ValueError) as error:
        raise CannotRun(f"{where}: the header has no usable slew derate or slew thresholds ({error})") from None
    # a falling input passes the upper threshold first, at share 1 - upper of the swing
    spans["fall"] = [1 - spans["fall"][1], 1 - spans["fall"][0]]

    problems = []
    waveforms = {}
    for group in library.children("normalized_driver_waveform"):
        name = group.attributes.get("driver_waveform_name", "").strip('"')
        if not name:
            problems.append(f"{where}:{group.line}: a normalized_driver_waveform has no driver_waveform_name")
        elif name in waveforms:
            problems.append(f"{where}:{group.line}: normalized_driver_waveform {name} is defined twice")
        else:
            waveforms[name] = group

    uses = {}
    for cell in library.children("cell"):
        for edge in ("rise", "fall"):
            name = cell.attributes.get(f"driver_waveform_{edge}", "").strip('"')
            if not name:
                problems.append(f"{where}:{cell.line}: cell {cell.name} has no driver_waveform_{edge}")
            elif name not in waveforms:
                problems.append(f"{where}:{cell.line}: cell {cell.name} names driver_waveform_{edge} {name}, "
                                f"which the library does not define")
            else:
                uses.setdefault((name, edge), cell.name)
    if not library.children("cell"):
        problems.append(f"{where}: the library has no cell")

    expected = RAMP if shape is None else shape
    for (name, edge), _ in sorted(uses.items()):
        group = waveforms[name]
        place = f"{where}:{group.line}: normalized_driver_waveform {name}"
        if shape is None and name != "ramp":
            problems.append(f"{place}: the configuration's edge is a ramp, but the waveform is not named ramp")
        try:
            slews = _numbers(group.values_of("index_1") or [], f"{place} index_1")
            shares = _numbers(group.values_of("index_2") or [], f"{place} index_2")
            rows = [_numbers([text], f"{place} values") for text in group.values_of("values") or []]
        except ValueError as error:
            problems.append(str(error))
            continue
        if not slews or len(rows) != len(slews) or any(len(row) != len(shares) for row in rows):
            problems.append(f"{place}: values are not {len(slews)} rows of {len(shares)}")
            continue
        if len(shares) != len(expected) or any(abs(a - b[1]) > 1e-9 for a, b in zip(shares, expected)):
            problems.append(f"{place}: index_2 holds shares {shares}, not those of the configured edge")
            continue
        first, second = spans[edge]
        edge_span = _interpolate(expected, second) - _interpolate(expected, first)
        origin = expected[0][0]
        for slew, row in zip(slews, rows):
            span = _interpolate(list(zip(row, shares)), second) - _interpolate(list(zip(row, shares)), first)
            if abs(span - slew * derate) > ROW_TOLERANCE * slew:
                problems.append(f"{place}: the row of slew {slew} spans {span:.10g} between the {edge} slew "
                                f"thresholds, not the slew")
                continue
            for time, (edge_time, share) in zip(row, expected):
                if abs(time / span - (edge_time - origin) / edge_span) > ROW_TOLERANCE * (1 + abs(time / span)):
                    problems.append(f"{place}: the row of slew {slew} reaches share {share:g} at {time:.10g}, "
                                    f"not at {(edge_time - origin) / edge_span * span:.10g} as the edge does")
                    break
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="repository root (default: this one)")
    parser.add_argument("liberty", nargs="*", help="written libraries to check against the configured edge")
    arguments = parser.parse_args(argv)
    root = pathlib.Path(arguments.root)
    try:
        problems = file_problems(root)
        kind, shape_path = configured_edge(root)
        shape = read_shape(shape_path) if shape_path is not None and shape_path.is_file() else None
        if kind == "driver" and shape is None and arguments.liberty:
            raise CannotRun(f"the configuration's shape file {shape_path} is missing, so no library can be checked")
        for path in arguments.liberty:
            problems += library_problems(path, shape)
    except CannotRun as reason:
        print(f"edge_files: {reason}")
        return 2
    for problem in problems:
        print(problem)
    summary = f"edge {kind}" + (f" from {shape_path}" if shape_path else "") + f", {len(arguments.liberty)} libraries"
    if problems:
        print(f"edge_files: FAIL, {len(problems)} problems, {summary}")
        return 1
    print(f"edge_files: pass, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
