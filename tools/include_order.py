#!/usr/bin/env python3
"""Checks that no file under src/ includes a header of a folder above its own, in the order of doc/design.rst."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
ORDER_LINE = re.compile(r"^\s*folder order:(.*)$")
INCLUDE = re.compile(r'^\s*#\s*include\s*([<"])([^>"]*)[>"]')
SOURCE_SUFFIXES = {".h", ".hh", ".hpp", ".c", ".cc", ".cpp", ".cxx"}


class CannotRun(Exception):
    pass


def read_order(design):
    """The folders of src/, lowest first, from the one 'folder order:' line of the design document."""
    try:
        lines = design.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise CannotRun(f"cannot read {design}: {error.strerror}") from error
    found = [(number, match.group(1)) for number, line in enumerate(lines, 1)
             if (match := ORDER_LINE.match(line))]
    if not found:
        raise CannotRun(f"{design} has no 'folder order:' line")
    if len(found) > 1:
        raise CannotRun(f"{design} gives the folder order {len(found)} times, at lines "
                        + ", ".join(str(number) for number, _ in found))
    number, text = found[0]
    order = text.replace(",", " ").split()
    if not order:
        raise CannotRun(f"{design}:{number}: the folder order names no folder")
    twice = sorted({name for name in order if order.count(name) > 1})
    if twice:
        raise CannotRun(f"{design}:{number}: the folder order names {', '.join(twice)} twice")
    return order


def check_tree(src, order, shown_root):
    """Problems as 'FILE:LINE: ...' lines, and the counts of files and includes judged."""
    if not src.is_dir():
        raise CannotRun(f"no src folder at {src}")
    rank = {name: level for level, name in enumerate(order)}
    top = len(order)
    folders = {path.name for path in src.iterdir() if path.is_dir()}
    files = sorted(path for path in src.rglob("*") if path.is_file() and path.suffix in SOURCE_SUFFIXES)
    if not files:
        raise CannotRun(f"no source files under {src}")

    problems = []
    includes = 0
    for path in files:
        parts = path.relative_to(src).parts
        shown = path.relative_to(shown_root) if path.is_relative_to(shown_root) else path
        own = parts[0] if len(parts) > 1 else None
        if own is not None and own not in rank:
            problems.append(f"{shown}: folder {own} is not in the folder order")
            continue
        level = rank[own] if own is not None else top
        for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
            match = INCLUDE.match(line)
            if not match:
                continue
            quote, target = match.groups()
            folder = target.split("/")[0] if "/" in target else None
            # an angle include is a system or library header unless it names a folder of ours
            if quote == "<" and folder not in rank and folder not in folders:
                continue
            includes += 1
            written = f"#include {quote}{target}{'>' if quote == '<' else quote}"
            if folder is None:
                problems.append(f"{shown}:{number}: {written} names no folder")
            elif folder not in rank:
                problems.append(f"{shown}:{number}: {written} is of folder {folder}, which the order does not know")
            elif rank[folder] > level:
                problems.append(f"{shown}:{number}: {written} is of folder {folder}, above {own}")
    return problems, len(files), includes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default=str(ROOT), help="repository root (default: this one)")
    root = pathlib.Path(parser.parse_args(argv).root)
    try:
        order = read_order(root / "doc" / "design.rst")
        problems, files, includes = check_tree(root / "src", order, root)
    except CannotRun as reason:
        print(f"include_order: {reason}")
        return 2
    for problem in problems:
        print(problem)
    summary = f"{files} files, {includes} includes, order {' < '.join(order)} < src/"
    if problems:
        print(f"include_order: FAIL, {len(problems)} problems in {summary}")
        return 1
    print(f"include_order: pass, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
