#!/usr/bin/env python3
"""Releases the written libraries, once nothing is pending and the own checks and the release sign-off pass on them."""

import argparse
import glob
import hashlib
import os
import re
import subprocess
import sys
import tomllib

PENDING = "signoff/pending"
CONFIG = "signoff/unceff.toml"
REPORT = "build/own_checks/report.txt"
GENERATOR = "generator tests/own_checks.sh"
LEFT_OUT = "build/sky130_fd_sc_hd/*/lib/left_out.txt"
NAMES_SHOWN = 5

LIBRARY_LINE = re.compile(r"library ([0-9a-f]{64}) (\S.*)")
CHECK_LINE = re.compile(r"(PASS|FAIL|MISS) (\S.*)")
SUMMARY_LINE = re.compile(r"summary (\d+) passed (\d+) failed (\d+) listed")
VERDICT_PASS = re.compile(r"SIGNOFF PASS( .*)?")


class Refused(Exception):
    """One line saying why the libraries are not released."""


def counted(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def listed(names):
    names = list(names)
    shown = ", ".join(names[:NAMES_SHOWN])
    return shown + (f" and {len(names) - NAMES_SHOWN} more" if len(names) > NAMES_SHOWN else "")


def read_text(root, path, what):
    try:
        with open(os.path.join(root, path), encoding="utf-8") as stream:
            return stream.read()
    except FileNotFoundError:
        raise Refused(f"{path} is missing, so {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"cannot read {path} ({error})") from None


# open items

def pending_rows(root):
    """Keys of the rows of the pending list. Blank lines and lines starting with # are no rows."""
    text = read_text(root, PENDING, "the open items are unknown")
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.strip().startswith("#")]


# libraries that the sign-off reads

def library_globs(root, path=CONFIG, seen=None):
    """The lib globs of every [[corner]] in the sign-off configuration and the files it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        raise Refused(f"{path} is included more than once")
    seen.add(path)
    try:
        config = tomllib.loads(read_text(root, path, "the libraries to release are unknown"))
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"{path} is not readable TOML ({error})") from None
    included = config.get("include", [])
    patterns = []
    for corner in config.get("corner", []):
        lib = corner.get("lib", [])
        patterns += [lib] if isinstance(lib, str) else lib
    for other in [included] if isinstance(included, str) else included:
        patterns += library_globs(root, other, seen)
    return patterns


def library_files(root):
    patterns = library_globs(root)
    if not patterns:
        raise Refused(f"{CONFIG} and its includes give no lib glob")
    files = set()
    for pattern in patterns:
        found = glob.glob(os.path.expandvars(pattern), root_dir=root)
        if not found:
            raise Refused(f"no library matches {pattern}, a lib glob of {CONFIG}")
        files |= {os.path.normpath(path) for path in found}
    return sorted(files)


def hashes(root, files):
    found = {}
    for path in files:
        try:
            with open(os.path.join(root, path), "rb") as stream:
                found[path] = hashlib.file_digest(stream, "sha256").hexdigest()
        except OSError as error:
            raise Refused(f"cannot hash {path} ({error})") from None
    return found


def moved(before, after):
    """Paths that differ between two {path: sha256} maps."""
    return sorted(path for path in before.keys() | after.keys() if before.get(path) != after.get(path))


# own-check report

def read_report(root):
    """({path: sha256}, [(status, name)]) of a whole report, or Refused naming what is wrong with it."""
    text = read_text(root, REPORT, "no own-check result stands for these libraries; run `make lib`")
    if not text.endswith("\n"):
        raise Refused(f"{REPORT} is cut: its last line has no end")
    lines = text[:-1].split("\n")
    if lines[0] != GENERATOR:
        raise Refused(f"{REPORT}:1: '{lines[0]}' is not '{GENERATOR}'")

    libraries, checks, summary = {}, [], None
    for number, line in enumerate(lines[1:], start=2):
        where = f"{REPORT}:{number}"
        if summary is not None:
            raise Refused(f"{where}: a line after the summary")
        if match := LIBRARY_LINE.fullmatch(line):
            if checks:
                raise Refused(f"{where}: a library line after the check lines")
            path = os.path.normpath(match[2])
            if path in libraries:
                raise Refused(f"{where}: {path} is named twice")
            libraries[path] = match[1]
        elif match := CHECK_LINE.fullmatch(line):
            checks.append((match[1], match[2]))
        elif match := SUMMARY_LINE.fullmatch(line):
            summary = tuple(int(count) for count in match.groups())
        else:
            raise Refused(f"{where}: '{line}' does not parse")

    if summary is None:
        raise Refused(f"{REPORT} has no summary line, so the run that wrote it did not finish")
    counted = tuple(sum(status == wanted for status, _ in checks) for wanted in ("PASS", "FAIL", "MISS"))
    if summary != counted:
        raise Refused(f"{REPORT}: the summary gives {summary[0]} passed {summary[1]} failed {summary[2]} listed, "
                      f"the lines {counted[0]} passed {counted[1]} failed {counted[2]} listed")
    if not libraries:
        raise Refused(f"{REPORT} names no library")
    if not checks:
        raise Refused(f"{REPORT} holds no check")
    return libraries, checks


def check_report(root):
    """{path: sha256} of the libraries, once the report shows every own check passed on the files now on disk."""
    libraries, checks = read_report(root)
    for status, words in (("FAIL", "failed"), ("MISS", "failed, listed on signoff/pending")):
        names = [name for found, name in checks if found == status]
        if names:
            raise Refused(f"{counted(len(names), 'own check')} {words}: {listed(names)}")

    files = library_files(root)
    now = hashes(root, files)
    changed = [path for path in moved(libraries, now) if path in libraries and path in now]
    if changed:
        raise Refused(f"changed since the own checks ran: {listed(changed)}")
    unchecked = sorted(now.keys() - libraries.keys())
    if unchecked:
        raise Refused(f"not in the own-check report: {listed(unchecked)}")
    gone = sorted(libraries.keys() - now.keys())
    if gone:
        raise Refused(f"in the own-check report but not read by the sign-off: {listed(gone)}")
    return now


# cells left out

def check_left_out(root, libraries):
    """Every library folder must hold an empty left_out.txt, because a library with a cell left out is not whole."""
    paths = set(glob.glob(LEFT_OUT, root_dir=root))
    paths |= {os.path.join(os.path.dirname(path), "left_out.txt") for path in libraries}
    for path in sorted(os.path.normpath(path) for path in paths):
        text = read_text(root, path, "the cells left out are unknown")
        if text:
            cells = [line.split(":")[0] for line in text.splitlines() if line.strip()]
            raise Refused(f"{path} lists {counted(len(cells), 'cell')} left out: {listed(cells)}")


# release sign-off

def run_signoff(root, program, jobs, libraries):
    """Runs the release sign-off with its output shown, and returns its last line once it is SIGNOFF PASS on the
    same libraries."""
    before = hashes(root, library_files(root))
    if moved(libraries, before):
        raise Refused(f"changed before the sign-off: {listed(moved(libraries, before))}")

    command = [program, "run", "--release", CONFIG] + (["-j", str(jobs)] if jobs else [])
    last = None
    try:
        with subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, text=True, errors="replace") as process:
            for line in process.stdout:
                sys.stdout.write(line)
                sys.stdout.flush()
                last = line.rstrip("\n")
            status = process.wait()
    except OSError as error:
        raise Refused(f"cannot run {program} ({error})") from None

    after = hashes(root, library_files(root))
    if moved(before, after):
        raise Refused(f"changed while the sign-off ran: {listed(moved(before, after))}")
    if last is None:
        raise Refused(f"{' '.join(command)} printed nothing (exit {status})")
    if status != 0:
        raise Refused(f"{' '.join(command)} exited {status}, last line '{last}'")
    if not VERDICT_PASS.fullmatch(last):
        raise Refused(f"{' '.join(command)} ended in '{last}', not SIGNOFF PASS")
    return last


def release(root, program, jobs):
    """Lines to print for a release, or Refused with the first reason against it."""
    rows = pending_rows(root)
    if rows:
        raise Refused(f"{PENDING} holds {counted(len(rows), 'row')}: {', '.join(rows)}")
    libraries = check_report(root)
    check_left_out(root, libraries)
    verdict = run_signoff(root, program, jobs, libraries)

    stub = "" if program == "signoff" else f" (signoff replaced by {program})"
    lines = [f"release: nothing pending, every own check passed and '{verdict}'{stub} on "
             f"{counted(len(libraries), 'library', 'libraries')}"]
    return lines + [f"release: {digest} {path}" for path, digest in sorted(libraries.items())]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Release the written libraries, or say why not.")
    parser.add_argument("--root", default=".", help="repository root (default: the working folder)")
    parser.add_argument("--jobs", type=int, help="cores for the sign-off run")
    parser.add_argument("--signoff", default="signoff", help="sign-off program; the tests put a stub here")
    options = parser.parse_args(argv)
    try:
        lines = release(options.root, options.signoff, options.jobs)
    except Refused as reason:
        print(f"release refused: {reason}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
