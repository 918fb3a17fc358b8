import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "study" / "tables"
sys.path.insert(0, str(ROOT / "tools"))

import study_tables  # noqa: E402

# Where the cases come from. E1.csv, E2.csv and E3.csv are rows cut from the ss_n40C_1v28 study folder of a full
# study, and the failed 5-copy point of E1 at 2 fF is written by hand. The first four rows of E4.csv are cut from
# the ss_n40C_1v28 E4.csv of the study's CI part (buf_8 A at 500 ps). Its ebufn_2 TE_B row is written by hand, and
# its two inv_2 rows are rows of the same file edited by hand into a failed point and a point whose d1 (b) and d1 (c)
# did not settle. E4_d1.csv and E4_d2.csv are worked from E4.csv in the study's format, the (c) and slew columns
# of E4_d1.csv by a short script with the study's median and worst. The other files are these with one fault each.

CORNER = "ss_n40C_1v28"
OTHER_CORNER = "tt_025C_1v80"
COMMIT = "0123abc"


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def chains(name, experiment="E1", corner=CORNER, predictions=False):
    return study_tables.read_chains(CASES / name, experiment, corner, predictions)


def e4_rows(name="E4.csv"):
    return chains(name, "E4", predictions=True)


def tables_of(lines):
    """{heading: table lines} of chain_tables output."""
    found, heading = {}, None
    for line in lines:
        if line.startswith("### "):
            heading = line[4:]
            found[heading] = []
        elif line.startswith("|"):
            found[heading].append(line)
    return found


class Statistics(unittest.TestCase):
    def test_worst_keeps_the_sign_in_both_orders(self):
        self.assertEqual(study_tables.worst([0.0239082, -0.031]), -0.031)
        self.assertEqual(study_tables.worst([-0.031, 0.0239082]), -0.031)
        self.assertEqual(study_tables.worst([-0.02, 0.03]), 0.03)
        self.assertEqual(study_tables.worst([0.03, -0.02]), 0.03)

    def test_median_in_both_orders(self):
        self.assertEqual(study_tables.median([3.0, 1.0, 2.0]), 2.0)
        self.assertEqual(study_tables.median([1.0, 2.0, 3.0]), 2.0)
        self.assertEqual(study_tables.median([4.0, 1.0]), 2.5)


class ChainTables(unittest.TestCase):
    def make(self, name, experiment="E1"):
        path = CASES / name
        return tables_of(study_tables.chain_tables(path, chains(name, experiment), experiment, CORNER, short))

    def test_ratio_of_five_copies_to_one(self):
        found = self.make("E1.csv")[f"E1 at {CORNER}, stage 1 rise, CL 5 fF"]
        self.assertEqual(len(found), 2 + 5 + 1)
        self.assertEqual(found[2], "| 1 | 2.093 | 1.447 | 1.696 | 1.277 | 262.5 | 413.3 | 675.8 |")
        # 1.85369 / 2.0933, 1.56878 / 1.44705, 8.39452 / 1.69551, 6.42285 / 1.27715, 350.436 / 262.49,
        # 259.048 / 413.29 and 609.483 / 675.78
        self.assertEqual(found[-1], "| 5 / 1 | 0.886 | 1.084 | 4.951 | 5.029 | 1.335 | 0.627 | 0.902 |")

    def test_tables_by_edge_and_load_at_500_ps_only(self):
        found = self.make("E1.csv")
        self.assertEqual(list(found), [f"E1 at {CORNER}, stage 1 rise, CL 2 fF", f"E1 at {CORNER}, stage 1 rise, CL 5 fF",
                                       f"E1 at {CORNER}, stage 1 fall, CL 5 fF"])
        # the 50 ps point (d1 55.9 ps) is in no table
        self.assertFalse(any("55.9 " in line for lines in found.values() for line in lines))

    def test_failed_point_is_shown_and_has_no_ratio(self):
        lines = study_tables.chain_tables(CASES / "E1.csv", chains("E1.csv"), "E1", CORNER, short)
        found = tables_of(lines)[f"E1 at {CORNER}, stage 1 rise, CL 2 fF"]
        self.assertEqual(found[3], "| 5 | " + " | ".join(["failed"] * 7) + " |")
        self.assertEqual(found[4], "| 5 / 1 | " + " | ".join(["failed"] * 7) + " |")
        self.assertIn("Failed points: 5 copies: stage 2: no crossing of the delay threshold.", lines)

    def test_e2_shows_cl_a_copy(self):
        found = self.make("E2.csv", "E2")
        self.assertEqual(list(found), [f"E2 at {CORNER}, stage 1 rise, CL 5 fF a copy"])
        rows = found[f"E2 at {CORNER}, stage 1 rise, CL 5 fF a copy"]
        self.assertEqual(rows[3], "| 5 | 25 | 1.853 | 1.569 | 8.483 | 6.383 | 351.3 | 459.0 | 810.3 |")
        self.assertTrue(rows[4].startswith("| 5 / 1 | 5.000 | "))

    def test_e3_steps_stage_1(self):
        rows = self.make("E3.csv", "E3")[f"E3 at {CORNER}, stage 1 rise, CL 5 fF"]
        # Cin1 10.5499 / 2.0933
        self.assertTrue(rows[-1].startswith("| 5 / 1 | 5.040 | "))

    def test_garbled_number_fails_naming_line(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E1_garbled\.csv:4: cin1_ff '1\.99x64' is not a number"):
            chains("E1_garbled.csv")

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E1_no_column\.csv:1: no column d2_ps"):
            chains("E1_no_column.csv")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"nothing\.csv is missing"):
            chains("nothing.csv")

    def test_header_only_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E1_header_only\.csv holds no rows"):
            chains("E1_header_only.csv")

    def test_other_corner_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, rf"E1\.csv:2: corner is '{CORNER}'"):
            chains("E1.csv", corner=OTHER_CORNER)

    def test_no_point_at_500_ps_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E1_no_table_slew\.csv holds no point at 500 ps"):
            self.make("E1_no_table_slew.csv")

    def test_no_five_copies_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E1_no_five\.csv holds no point of 5 copies"):
            self.make("E1_no_five.csv")

    def test_point_twice_fails_naming_line(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E1_twice\.csv:7: a second point of 1 copies"):
            self.make("E1_twice.csv")


class D1Table(unittest.TestCase):
    # |(a)| of the six good points: 0.0040724, 0.00720227, 0.0127995, 0.0128407, 0.0239082, 0.031, so the median is
    # (0.0127995 + 0.0128407) / 2. The worst is ebufn_2's -0.031, and the worst in ps is buf_8's 854.056 - 834.114.
    # (b) of the five settled points: 0.0018277, 0.0075781, 0.013328, 0.028, 0.0669728, median 0.013328, worst
    # +0.0669728 and 889.977 - 834.114 ps. (b) is closer on inv_8 rise (0.0018277 < 0.0040724) and on ebufn_2.
    # (c) of the five settled points: 0.00507446, 0.00521975, 0.00729949, 0.0127151 and 0.015 in magnitude, median
    # 0.00729949, worst ebufn_2's -0.015, and the worst in ps is buf_8's 823.508 - 834.114.
    TOTAL = ("| all | both | 6 | 1.28 % | -3.10 % | +19.94 | 5 | 1.33 % | +6.70 % | +55.86 | 2 | 5 | 0.73 % | -1.50 % "
             "| -10.61 |")

    def make(self, rows, summary="E4_d1.csv"):
        return study_tables.d1_lines(CASES / "E4.csv", CASES / summary, study_tables.read_d1(CASES / summary), rows,
                                     short)

    def test_total_row_over_e4(self):
        self.assertEqual(self.make(e4_rows())[-1], self.TOTAL)

    def test_total_row_with_the_rows_reversed(self):
        self.assertEqual(self.make(list(reversed(e4_rows())))[-1], self.TOTAL)

    def test_rows_per_cell_and_edge_from_the_summary(self):
        lines = self.make(e4_rows())
        self.assertEqual(lines[2:5], [
            "| buf_8 | rise | 2 | 1.40 % | +2.39 % | +19.94 | 2 | 3.44 % | +6.70 % | +55.86 | 1 | 2 | 0.90 % | -1.27 % "
            "| -10.61 |",
            "| buf_8 | fall | 3 | 1.28 % | -1.28 % | -4.18 | 2 | 1.05 % | -1.33 % | -4.34 | 0 | 2 | 0.62 % | -0.73 % "
            "| -2.38 |",
            "| ebufn_2 | rise | 1 | 3.10 % | -3.10 % | -18.60 | 1 | 2.80 % | -2.80 % | -16.80 | 1 | 1 | 1.50 % | -1.50 % "
            "| -9.00 |"])

    def test_summary_count_of_c_unlike_e4_fails_naming_line(self):
        with self.assertRaisesRegex(study_tables.InputError,
                                    r"E4_d1_piecewise_count\.csv:2: 3 points of piecewise, but E4\.csv has 2"):
            self.make(e4_rows(), "E4_d1_piecewise_count.csv")

    def test_blank_c_slew_on_a_settled_point_fails(self):
        with self.assertRaisesRegex(study_tables.InputError,
                                    r"E4_piecewise_blank\.csv:2: slew_piecewise_error '' is not a number"):
            e4_rows("E4_piecewise_blank.csv")

    def test_summary_count_unlike_e4_fails_naming_line(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E4_d1_count\.csv:2: 4 points .* E4\.csv has 3"):
            self.make(e4_rows(), "E4_d1_count.csv")

    def test_summary_without_a_cell_of_e4_fails(self):
        with self.assertRaisesRegex(study_tables.InputError,
                                    r"E4_d1_no_row\.csv holds no row of sky130_fd_sc_hd__buf_8 fall"):
            self.make(e4_rows(), "E4_d1_no_row.csv")

    def test_garbled_e4_fails_naming_line(self):
        with self.assertRaisesRegex(study_tables.InputError,
                                    r"E4_garbled\.csv:5: d1_liberty_error '-0\.0072o227' is not a number"):
            e4_rows("E4_garbled.csv")

    def test_e4_without_note_column_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E4_no_column\.csv:1: no column note"):
            e4_rows("E4_no_column.csv")

    def test_blank_d2_on_a_measured_point_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E4_blank\.csv:2: d2_table_ps '' is not a number"):
            e4_rows("E4_blank.csv")


class SlewTable(unittest.TestCase):
    # Stage 2's input slew. (a) over the six good points: |error| 0.0152890, 0.0200120, 0.03, 0.0372367, 0.0403601
    # and 0.0420172, median (0.03 + 0.0372367) / 2, worst +0.0420172, and the worst in ps is buf_8's 492.979 - 500.633.
    # (c) over the five settled points: 0.01, 0.0193037, 0.0321278, 0.0411294 and 0.0758336, median 0.0321278.
    TOTAL = ("| all | both | 6 | 3.36 % | +4.20 % | -12.00 | 5 | 3.27 % | +7.36 % | +36.82 | 5 | 3.21 % | +7.58 % "
             "| +37.96 |")

    def make(self, rows, summary="E4_d1.csv"):
        return study_tables.slew_lines(CASES / "E4.csv", CASES / summary, study_tables.read_d1(CASES / summary),
                                       rows, short)

    def test_total_row_in_both_orders(self):
        self.assertEqual(self.make(e4_rows())[-1], self.TOTAL)
        self.assertEqual(self.make(list(reversed(e4_rows())))[-1], self.TOTAL)

    def test_rows_per_cell_and_edge_from_the_summary(self):
        lines = self.make(e4_rows())
        self.assertEqual(lines[0], "| Cell | Edge | (a) points | (a) median | (a) worst | (a) worst (ps) | (b) points "
                                   "| (b) median | (b) worst | (b) worst (ps) | (c) points | (c) median | (c) worst "
                                   "| (c) worst (ps) |")
        self.assertEqual(lines[2], "| buf_8 | rise | 2 | 2.78 % | +4.04 % | -7.65 | 2 | 5.31 % | +7.36 % | +36.82 "
                                   "| 2 | 5.40 % | +7.58 % | +37.97 |")

    def test_summary_count_unlike_e4_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E4_d1_count\.csv:2: 4 points .* E4\.csv has 3"):
            self.make(e4_rows(), "E4_d1_count.csv")


class D2Table(unittest.TestCase):
    def make(self, summary):
        return study_tables.d2_lines(CASES / summary, study_tables.read_d2(CASES / summary), e4_rows(), short)

    def test_rows_with_the_library_edge(self):
        lines = self.make("E4_d2.csv")
        self.assertEqual(len(lines), 2 + 5)
        self.assertEqual(lines[2], "| buf_8 | rise | inv_1 | driver:902d2b31 | 1 | 5.94 % | -5.94 % | -30.60 |")

    def test_other_edge_than_e4_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E4_d2_edge\.csv:2: library edge ramp"):
            self.make("E4_d2_edge.csv")

    def test_empty_summary_fails(self):
        with self.assertRaisesRegex(study_tables.InputError, r"E4_d2_header_only\.csv holds no rows"):
            self.make("E4_d2_header_only.csv")


class DriverTable(unittest.TestCase):
    def test_medians_per_driver(self):
        # inv_1: (a) 0.0239082, 0.0128407, 0.031; (b) 0.0669728, 0.013328, 0.028; (c) 0.0127151, 0.00729949, 0.015;
        # d2 0.0593515 and 0.0178302. inv_2 has one good point without (b) or (c). inv_8: (a) 0.0040724 and
        # 0.00720227, (b) 0.0018277 and 0.0075781, (c) 0.00521975 and 0.00507446, d2 0.0067526 and 0.0167461.
        lines = study_tables.driver_lines(CASES / "E4.csv", e4_rows(), short)
        self.assertEqual(lines[2:], ["| inv_1 | 3 | 2.39 % | 3 | 2.80 % | 3 | 1.27 % | 2 | 3.86 % |",
                                     "| inv_2 | 1 | 1.28 % | 0 | none | 0 | none | 1 | 2.41 % |",
                                     "| inv_8 | 2 | 0.56 % | 2 | 0.47 % | 2 | 0.51 % | 2 | 1.17 % |"])


class LeftOut(unittest.TestCase):
    def test_each_kind_listed(self):
        lines = study_tables.left_out_lines(e4_rows(), short)
        self.assertIn("Three-state points whose d2 and Cp2 the chain does not measure: 1.", lines)
        self.assertIn("| ebufn_2 | TE_B | rise | inv_1 | 500 | 0.5 | d2 and Cp2 not measured by the chain |", lines)
        self.assertIn("Failed points (ok = 0): 1.", lines)
        self.assertIn("| buf_8 | A | rise | inv_2 | 500 | 0.5 | stage 1: no crossing of the delay threshold |", lines)
        self.assertIn("Good points without d1 (c), the prediction with receiver capacitances 1 and 2: 1.", lines)
        self.assertIn("| buf_8 | A | fall | inv_2 | 500 | 0.5 | Cin had not settled after 20 rounds (last change "
                      "0.0012 fF); (c) C1 and C2 had not settled after 20 rounds (last changes 0.0011 fF and "
                      "0.0009 fF) |", lines)

    def failed(self, count):
        failed = next(row for row in e4_rows() if not row.ok)
        return study_tables.left_out_lines([failed] * count, short)

    def test_listed_below_the_limit(self):
        lines = self.failed(study_tables.LIST_LIMIT - 1)
        self.assertIn("Failed points (ok = 0): 29.", lines)
        self.assertEqual(sum(line.startswith("| buf_8 | A |") for line in lines), 29)

    def test_counted_by_cell_at_the_limit(self):
        lines = self.failed(study_tables.LIST_LIMIT)
        self.assertIn("Failed points (ok = 0): 30.", lines)
        self.assertIn("| buf_8 | 30 |", lines)
        self.assertFalse(any(line.startswith("| buf_8 | A |") for line in lines))


class Page(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.build = self.folder / "build"
        self.out = self.folder / "study_tables.md"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def place(self, names, corners=(CORNER, OTHER_CORNER)):
        for corner in corners:
            study = self.build / "sky130_fd_sc_hd" / corner / "study"
            study.mkdir(parents=True, exist_ok=True)
            for name in names:
                text = (CASES / name).read_text(encoding="utf-8").replace(CORNER, corner)
                (study / name).write_text(text, encoding="utf-8")

    def run_main(self, *extra):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = study_tables.main(["--build", str(self.build), "--commit", COMMIT, "--out", str(self.out),
                                        *extra])
        return status, output.getvalue(), errors.getvalue()

    def test_experiments_not_run_are_said_so(self):
        self.place(["E1.csv", "E4.csv", "E4_d1.csv", "E4_d2.csv"])
        self.place(["E2.csv"], [CORNER])
        status, _, errors = self.run_main()
        self.assertEqual(status, 0, errors)
        text = self.out.read_text(encoding="utf-8")
        first = text.splitlines()[0]
        self.assertIn("Generated by `python3 tools/study_tables.py --build ", first)
        self.assertIn(f"at commit {COMMIT}", first)
        self.assertIn(f"### E2 at {CORNER}, stage 1 rise, CL 5 fF a copy", text)
        self.assertIn(f"E2 was not run at {OTHER_CORNER} in this build (no E2.csv).", text)
        for corner in (CORNER, OTHER_CORNER):
            self.assertIn(f"E3 was not run at {corner} in this build (no E3.csv).", text)
            self.assertIn(f"### E4 d1 at {corner}", text)
            self.assertIn(f"### E4 stage 2 input slew at {corner}", text)
            self.assertIn(f"### E4 left out at {corner}", text)

    def test_missing_e4_writes_nothing(self):
        self.place(["E1.csv", "E4.csv", "E4_d1.csv", "E4_d2.csv"], [CORNER])
        self.place(["E1.csv", "E4_d1.csv", "E4_d2.csv"], [OTHER_CORNER])
        self.out.write_text("earlier page\n", encoding="utf-8")
        status, _, errors = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn(f"{OTHER_CORNER}/study/E4.csv is missing", errors)
        self.assertEqual(self.out.read_text(encoding="utf-8"), "earlier page\n")

    def test_missing_e1_fails(self):
        self.place(["E4.csv", "E4_d1.csv", "E4_d2.csv"])
        status, _, errors = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn(f"{CORNER}/study/E1.csv is missing", errors)
        self.assertFalse(self.out.exists())

    def test_garbled_input_writes_nothing(self):
        self.place(["E1.csv", "E4.csv", "E4_d1.csv", "E4_d2.csv"])
        study = self.build / "sky130_fd_sc_hd" / OTHER_CORNER / "study"
        text = (CASES / "E4_garbled.csv").read_text(encoding="utf-8").replace(CORNER, OTHER_CORNER)
        (study / "E4.csv").write_text(text, encoding="utf-8")
        status, _, errors = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("E4.csv:5: d1_liberty_error", errors)
        self.assertFalse(self.out.exists())

    def test_commit_that_is_no_hash_is_refused(self):
        self.place(["E1.csv", "E4.csv", "E4_d1.csv", "E4_d2.csv"])
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = study_tables.main(["--build", str(self.build), "--commit", "HEAD", "--out", str(self.out)])
        self.assertEqual(status, 2)
        self.assertFalse(self.out.exists())


if __name__ == "__main__":
    unittest.main()
