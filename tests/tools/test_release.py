import contextlib
import hashlib
import io
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "release"
sys.path.insert(0, str(ROOT / "tools"))

import release  # noqa: E402

CORNERS = ("ss_n40C_1v28", "tt_025C_1v80")
CHECKS = ["read_check unceff_ss_n40C_1v28", "map_check unceff_ss_n40C_1v28 maps", "cp-load", "corners"]
COMMENTS_ONLY = "# Open items.\n\n   # an indented comment\n\n"


def library_path(corner):
    return f"build/sky130_fd_sc_hd/{corner}/lib/unceff_{corner}.lib"


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


class Tree:
    """A small repository tree in a temporary folder: pending list, sign-off configuration, libraries and report."""

    def __init__(self, folder):
        self.root = pathlib.Path(folder)
        self.write("signoff/unceff.toml", 'include = "signoff/unceff.limits.toml"\nname = "unceff"\n')
        corners = [f'[[corner]]\nname = "{corner}"\nlib = ["build/sky130_fd_sc_hd/{corner}/lib/*.lib"]\n'
                   for corner in CORNERS]
        self.write("signoff/unceff.limits.toml", "".join(corners))
        self.write("signoff/pending", COMMENTS_ONLY)
        for corner in CORNERS:
            self.write(library_path(corner), f"library (unceff_{corner}) {{\n}}\n")
            self.write(f"build/sky130_fd_sc_hd/{corner}/lib/left_out.txt", "")
        self.write_report()

    def path(self, relative):
        return self.root / relative

    def write(self, relative, text):
        self.path(relative).parent.mkdir(parents=True, exist_ok=True)
        self.path(relative).write_text(text, encoding="utf-8")

    def report_lines(self, checks=None):
        lines = ["generator tests/own_checks.sh"]
        lines += [f"library {sha256(self.path(library_path(corner)))} {library_path(corner)}" for corner in CORNERS]
        checks = [("PASS", name) for name in CHECKS] if checks is None else checks
        lines += [f"{status} {name}" for status, name in checks]
        counts = [sum(status == wanted for status, _ in checks) for wanted in ("PASS", "FAIL", "MISS")]
        lines.append("summary {} passed {} failed {} listed".format(*counts))
        return lines

    def write_report(self, lines=None):
        self.write(release.REPORT, "\n".join(self.report_lines() if lines is None else lines) + "\n")

    def release(self, stub="signoff_pass", jobs=None):
        """(exit status, printed text) of the release tool on this tree."""
        printed = io.StringIO()
        argv = ["--root", str(self.root), "--signoff", str(CASES / stub)] + (["--jobs", str(jobs)] if jobs else [])
        with contextlib.redirect_stdout(printed):
            status = release.main(argv)
        return status, printed.getvalue()


class ReleaseCase(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.tree = Tree(folder.name)

    def assertRefused(self, pattern, stub="signoff_pass"):
        status, printed = self.tree.release(stub)
        self.assertEqual(status, 1, printed)
        refusals = [line for line in printed.splitlines() if line.startswith("release refused: ")]
        self.assertEqual(len(refusals), 1, printed)
        self.assertRegex(refusals[0], pattern)
        self.assertNotIn("\nrelease: ", "\n" + printed)
        return refusals[0]


class Passes(ReleaseCase):
    def test_everything_in_order_passes(self):
        status, printed = self.tree.release()
        self.assertEqual(status, 0, printed)
        lines = [line for line in printed.splitlines() if line.startswith("release: ")]
        self.assertRegex(lines[0], r"SIGNOFF PASS unceff: 1 passed.*signoff replaced by .*signoff_pass.*2 libraries")
        for corner in CORNERS:
            self.assertIn(f"release: {sha256(self.tree.path(library_path(corner)))} {library_path(corner)}", lines)
        self.assertIn("PASS  logic", printed)

    def test_comments_only_pending_list_has_no_rows(self):
        self.assertEqual(release.pending_rows(self.tree.root), [])

    def test_signoff_runs_the_release_with_the_jobs(self):
        status, printed = self.tree.release("signoff_marks", jobs=3)
        self.assertEqual(status, 0, printed)
        self.assertEqual(self.tree.path("ran_signoff").read_text(), "run --release signoff/unceff.toml -j 3\n")


class PendingList(ReleaseCase):
    def test_one_row_refuses_with_its_key(self):
        self.tree.write("signoff/pending", COMMENTS_ONLY + "own:release:full_library_checks   not built yet\n")
        self.assertRefused(r"^release refused: signoff/pending holds 1 row: own:release:full_library_checks$")

    def test_rows_are_counted_and_named(self):
        self.tree.write("signoff/pending", "unceff:arcs:x  reason\n# note\n  own:study:size_ratio  indented row\n")
        self.assertRefused(r"holds 2 rows: unceff:arcs:x, own:study:size_ratio$")

    def test_missing_pending_list_refuses(self):
        self.tree.path("signoff/pending").unlink()
        self.assertRefused(r"signoff/pending is missing")

    def test_pending_list_comes_first(self):
        self.tree.write("signoff/pending", "own:x  reason\n")
        self.tree.path(release.REPORT).unlink()
        self.assertRefused(r"signoff/pending holds 1 row", "signoff_marks")
        self.assertFalse(self.tree.path("ran_signoff").exists())


class Report(ReleaseCase):
    def test_missing_report_refuses(self):
        self.tree.path(release.REPORT).unlink()
        self.assertRefused(r"build/own_checks/report.txt is missing")

    def test_empty_report_refuses(self):
        self.tree.write(release.REPORT, "")
        self.assertRefused(r"report.txt is cut")

    def test_report_cut_mid_line_refuses(self):
        text = self.tree.path(release.REPORT).read_text()
        self.tree.write(release.REPORT, text[:len(text) // 2])
        self.assertRefused(r"report.txt is cut")

    def test_report_cut_at_a_line_end_refuses(self):
        self.tree.write_report(self.tree.report_lines()[:-2])
        self.assertRefused(r"no summary line")

    def test_other_generator_refuses(self):
        self.tree.write_report(["generator someone_else.sh"] + self.tree.report_lines()[1:])
        self.assertRefused(r"report.txt:1: 'generator someone_else.sh' is not 'generator tests/own_checks.sh'")

    def test_line_that_does_not_parse_refuses(self):
        lines = self.tree.report_lines()
        lines.insert(4, "PASSED cp-load")
        self.tree.write_report(lines)
        self.assertRefused(r"report.txt:5: 'PASSED cp-load' does not parse")

    def test_check_without_name_refuses(self):
        lines = self.tree.report_lines()
        lines.insert(4, "PASS ")
        self.tree.write_report(lines)
        self.assertRefused(r"report.txt:5: 'PASS ' does not parse")

    def test_summary_above_the_lines_refuses(self):
        lines = self.tree.report_lines()
        lines[-1] = f"summary {len(CHECKS) + 1} passed 0 failed 0 listed"
        self.tree.write_report(lines)
        self.assertRefused(r"summary gives 5 passed 0 failed 0 listed, the lines 4 passed 0 failed 0 listed")

    def test_summary_below_the_lines_refuses(self):
        lines = self.tree.report_lines()
        lines[-1] = f"summary {len(CHECKS) - 1} passed 0 failed 0 listed"
        self.tree.write_report(lines)
        self.assertRefused(r"summary gives 3 passed")

    def test_summary_hiding_a_failure_refuses(self):
        lines = self.tree.report_lines([("PASS", "cp-load"), ("FAIL", "ac")])
        lines[-1] = "summary 1 passed 0 failed 0 listed"
        self.tree.write_report(lines)
        self.assertRefused(r"summary gives 1 passed 0 failed 0 listed, the lines 1 passed 1 failed 0 listed")

    def test_line_after_summary_refuses(self):
        self.tree.write_report(self.tree.report_lines() + ["PASS ac"])
        self.assertRefused(r"report.txt:\d+: a line after the summary")

    def test_library_line_after_checks_refuses(self):
        lines = self.tree.report_lines()
        lines.insert(-1, lines.pop(1))
        self.tree.write_report(lines)
        self.assertRefused(r"a library line after the check lines")

    def test_library_line_without_hash_refuses(self):
        lines = self.tree.report_lines()
        lines[1] = f"library {library_path(CORNERS[0])}"
        self.tree.write_report(lines)
        self.assertRefused(r"report.txt:2: 'library build/.*' does not parse")

    def test_short_hash_refuses(self):
        lines = self.tree.report_lines()
        lines[1] = lines[1][:20] + lines[1][21:]
        self.tree.write_report(lines)
        self.assertRefused(r"report.txt:2: .* does not parse")

    def test_library_left_out_of_report_refuses(self):
        lines = self.tree.report_lines()
        del lines[2]
        self.tree.write_report(lines)
        self.assertRefused(rf"not in the own-check report: {library_path(CORNERS[1])}$")

    def test_library_named_twice_refuses(self):
        lines = self.tree.report_lines()
        lines.insert(2, lines[1])
        self.tree.write_report(lines)
        self.assertRefused(r"report.txt:3: .* is named twice")

    def test_report_without_libraries_refuses(self):
        lines = self.tree.report_lines()
        self.tree.write_report(lines[:1] + lines[3:])
        self.assertRefused(r"names no library")

    def test_report_without_checks_refuses(self):
        self.tree.write_report(self.tree.report_lines([]))
        self.assertRefused(r"holds no check")

    def test_fail_line_refuses(self):
        self.tree.write_report(self.tree.report_lines([("PASS", "cp-load"), ("FAIL", "ac")]))
        self.assertRefused(r"1 own check failed: ac$")

    def test_miss_line_refuses(self):
        self.tree.write_report(self.tree.report_lines([("MISS", "hookup"), ("PASS", "cp-load"), ("MISS", "ac")]))
        self.assertRefused(r"2 own checks failed, listed on signoff/pending: hookup, ac$")

    def test_library_changed_after_the_checks_refuses(self):
        with self.tree.path(library_path(CORNERS[1])).open("a") as stream:
            stream.write("/* rewritten */\n")
        self.assertRefused(rf"changed since the own checks ran: {library_path(CORNERS[1])}$")

    def test_library_not_read_by_signoff_refuses(self):
        extra = "build/sky130_fd_sc_hd/ff_n40C_1v95/lib/unceff_ff_n40C_1v95.lib"
        self.tree.write(extra, "library (unceff_ff_n40C_1v95) {\n}\n")
        lines = self.tree.report_lines()
        lines.insert(1, f"library {sha256(self.tree.path(extra))} {extra}")
        self.tree.write_report(lines)
        self.assertRefused(rf"in the own-check report but not read by the sign-off: {extra}$")

    def test_new_library_beside_the_checked_ones_refuses(self):
        extra = f"build/sky130_fd_sc_hd/{CORNERS[0]}/lib/copy.lib"
        self.tree.write(extra, "library (copy) {\n}\n")
        self.assertRefused(rf"not in the own-check report: {extra}$")

    def test_corner_without_library_refuses(self):
        self.tree.path(library_path(CORNERS[0])).unlink()
        self.assertRefused(rf"no library matches build/sky130_fd_sc_hd/{CORNERS[0]}/lib/\*.lib")


class LeftOut(ReleaseCase):
    def test_cell_left_out_refuses(self):
        self.tree.write(f"build/sky130_fd_sc_hd/{CORNERS[1]}/lib/left_out.txt",
                        "sky130_fd_sc_hd__fa_1: no arc converged\n")
        self.assertRefused(rf"{CORNERS[1]}/lib/left_out.txt lists 1 cell left out: sky130_fd_sc_hd__fa_1$",
                           "signoff_marks")
        self.assertFalse(self.tree.path("ran_signoff").exists())

    def test_missing_left_out_refuses(self):
        self.tree.path(f"build/sky130_fd_sc_hd/{CORNERS[0]}/lib/left_out.txt").unlink()
        self.assertRefused(r"left_out.txt is missing")

    def test_report_comes_before_left_out(self):
        self.tree.write(f"build/sky130_fd_sc_hd/{CORNERS[0]}/lib/left_out.txt", "sky130_fd_sc_hd__fa_1: x\n")
        self.tree.write_report(self.tree.report_lines([("FAIL", "ac")]))
        self.assertRefused(r"own check failed: ac")


class Signoff(ReleaseCase):
    def test_open_refuses(self):
        self.assertRefused(r"ended in 'SIGNOFF OPEN unceff \(not signed off\).*', not SIGNOFF PASS", "signoff_open")

    def test_fail_refuses(self):
        self.assertRefused(r"exited 1, last line 'SIGNOFF FAIL", "signoff_fail")

    def test_nothing_printed_refuses(self):
        self.assertRefused(r"printed nothing \(exit 0\)", "signoff_silent")

    def test_nonzero_exit_after_pass_refuses(self):
        self.assertRefused(r"exited 1, last line 'SIGNOFF PASS unceff: 1 passed'", "signoff_pass_exit_1")

    def test_pass_not_on_the_last_line_refuses(self):
        self.assertRefused(r"ended in 'Traceback", "signoff_pass_then_text")

    def test_verdict_that_only_begins_with_pass_refuses(self):
        self.assertRefused(r"ended in 'SIGNOFF PASSED unceff'", "signoff_passed")

    def test_missing_program_refuses(self):
        self.assertRefused(r"cannot run .*no_such_signoff", "no_such_signoff")

    def test_library_changed_by_signoff_refuses(self):
        self.assertRefused(rf"changed while the sign-off ran: {library_path(CORNERS[0])}$", "signoff_edits_library")


class OwnChecksReport(unittest.TestCase):
    """tests/own_checks.sh on a small tree, with stubs for OpenSTA, Yosys, the map check and unceff."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.tree = Tree(folder.name)
        self.tree.path(release.REPORT).unlink()
        self.tree.write("tests/own_checks.sh", (ROOT / "tests" / "own_checks.sh").read_text())
        shutil.copy(CASES / "map_check.sh", self.tree.path("tests/map_check.sh"))
        self.tree.path("tools").mkdir()
        shutil.copy(CASES / "edge_files.py", self.tree.path("tools/edge_files.py"))

    def run_checks(self, unceff):
        environment = dict(os.environ, PATH=f"{CASES / 'bin'}{os.pathsep}{os.environ['PATH']}",
                           UNCEFF=str(CASES / unceff), UNCEFF_OPTIONS="")
        return subprocess.run(["bash", "tests/own_checks.sh"], cwd=self.tree.root, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_report_of_a_passing_run_releases(self):
        run = self.run_checks("unceff_pass")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertTrue(run.stdout.endswith("0 listed misses\n26 passed, 0 failed\n"), run.stdout)
        libraries, checks = release.read_report(self.tree.root)
        self.assertEqual(libraries, {library_path(corner): sha256(self.tree.path(library_path(corner)))
                                     for corner in CORNERS})
        self.assertEqual(len(checks), 26)
        self.assertIn(("PASS", "edge_files"), checks)
        self.assertIn(("PASS", f"map_check unceff_{CORNERS[1]} no_inverter"), checks)
        self.assertEqual([path.name for path in self.tree.path("build/own_checks").glob("report*")], ["report.txt"])
        status, printed = self.tree.release()
        self.assertEqual(status, 0, printed)

    def test_failing_and_listed_checks_are_reported(self):
        self.tree.write("signoff/pending", "own:checks:cin-edges   a listed miss\n")
        run = self.run_checks("unceff_fails")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("MISS cin-edges (", run.stdout)
        self.assertIn("FAIL ac (", run.stdout)
        report = self.tree.path(release.REPORT).read_text().splitlines()
        self.assertIn("MISS cin-edges", report)
        self.assertIn("FAIL ac", report)
        self.assertEqual(report[-1], "summary 24 passed 1 failed 1 listed")

    def test_library_changed_during_the_checks_fails(self):
        run = self.run_checks("unceff_edits_library")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn(f"FAIL libraries (changed while the checks ran: {library_path(CORNERS[0])})", run.stdout)
        self.assertIn("FAIL libraries", self.tree.path(release.REPORT).read_text().splitlines())

    def test_cut_run_leaves_no_report(self):
        self.assertEqual(self.run_checks("unceff_pass").returncode, 0)
        self.run_checks("unceff_dies")
        self.assertFalse(self.tree.path(release.REPORT).exists())
        status, printed = self.tree.release()
        self.assertRegex(printed, r"^release refused: build/own_checks/report.txt is missing")

    def test_no_library_fails(self):
        for corner in CORNERS:
            self.tree.path(library_path(corner)).unlink()
        run = self.run_checks("unceff_pass")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("FAIL libraries (no build/sky130_fd_sc_hd/*/lib/*.lib written)", run.stdout)
        with self.assertRaisesRegex(release.Refused, r"names no library"):
            release.read_report(self.tree.root)


if __name__ == "__main__":
    unittest.main()
