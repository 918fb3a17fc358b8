import contextlib
import io
import os
import pathlib
import shutil
import sys
import tempfile
import unittest
import unittest.mock

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "results"
sys.path.insert(0, str(ROOT / "tools"))

import liberty_tables  # noqa: E402
import results  # noqa: E402


def kit_table(name, when=""):
    tables = liberty_tables.read_tables(CASES / "kit.lib", ["gate_a"])
    return next(one for one in tables if one.table == name and one.when == when)


class ReadTables(unittest.TestCase):
    def test_fields_and_units(self):
        table = kit_table("cell_fall")
        self.assertEqual((table.cell, table.pin, table.related_pin), ("gate_a", "Y", "A"))
        self.assertEqual((table.timing_sense, table.timing_type, table.output_edge), ("negative_unate",
                                                                                     "combinational", "fall"))
        self.assertAlmostEqual(table.index_1[1], 1e-10, delta=1e-22)
        self.assertAlmostEqual(table.index_2[2], 10e-15, delta=1e-27)
        self.assertAlmostEqual(table.values[2][1], 0.3e-9, delta=1e-21)

    def test_when_is_kept(self):
        self.assertAlmostEqual(kit_table("cell_fall", "B").values[0][0], 9e-9, delta=1e-21)

    def test_unquoted_names_and_other_units(self):
        tables = liberty_tables.read_tables(CASES / "ours.lib")
        own = next(one for one in tables if not one.when)
        self.assertEqual(own.timing_type, "combinational")
        self.assertAlmostEqual(own.index_1[1], 55e-12, delta=1e-24)
        self.assertAlmostEqual(own.index_2[2], 10.1e-15, delta=1e-27)
        self.assertAlmostEqual(own.values[1][2], 200e-12, delta=1e-24)

    def test_template_with_load_first_is_turned(self):
        table = kit_table("cell_rise")
        self.assertEqual(len(table.index_1), 2)
        self.assertAlmostEqual(table.index_1[1], 0.1e-9, delta=1e-21)
        self.assertAlmostEqual(table.index_2[1], 0.004e-12, delta=1e-24)
        self.assertAlmostEqual(table.lookup(0.1e-9, 0.001e-12), 0.06e-9, delta=1e-21)
        self.assertAlmostEqual(table.lookup(0.01e-9, 0.004e-12), 0.09e-9, delta=1e-21)

    def test_other_cells_are_skipped(self):
        self.assertEqual({one.cell for one in liberty_tables.read_tables(CASES / "kit.lib", ["gate_a"])},
                         {"gate_a"})

    def test_undefined_template_fails(self):
        with self.assertRaisesRegex(liberty_tables.LibertyError, r"gate_b.*missing_template"):
            liberty_tables.read_tables(CASES / "kit.lib")

    def test_unclosed_group_fails_naming_file(self):
        with self.assertRaisesRegex(liberty_tables.LibertyError, r"unclosed\.lib:\d+: end of file inside group"):
            liberty_tables.read_tables(CASES / "unclosed.lib")

    def test_bad_number_fails_naming_it(self):
        with self.assertRaisesRegex(liberty_tables.LibertyError, r"'oops' is not a number"):
            liberty_tables.read_tables(CASES / "bad_number.lib")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(liberty_tables.LibertyError, r"nokit\.lib: cannot read"):
            liberty_tables.read_tables(CASES / "nokit.lib")


class Lookup(unittest.TestCase):
    # cell_fall of kit.lib: the four corners of each grid cell differ, so a wrong weight shows

    def test_off_grid_in_both_axes(self):
        # 55 ps and 2.5 fF are the middles of the first intervals: (20 + 40 + 50 + 80) / 4 ps
        self.assertAlmostEqual(kit_table("cell_fall").lookup(55e-12, 2.5e-15), 47.5e-12, delta=1e-21)

    def test_off_grid_in_the_last_interval(self):
        # 550 ps and 7 fF: (80 + 300 + 150 + 500) / 4 ps
        self.assertAlmostEqual(kit_table("cell_fall").lookup(550e-12, 7e-15), 257.5e-12, delta=1e-21)

    def test_on_an_index_point(self):
        self.assertAlmostEqual(kit_table("cell_fall").lookup(100e-12, 4e-15), 80e-12, delta=1e-21)

    def test_past_the_end_extrapolates_from_the_last_interval(self):
        # 2 ns lies 19/9 of the last slew interval past 100 ps, at the 4 fF index point
        expected = 80e-12 + (300e-12 - 80e-12) * (2e-9 - 100e-12) / 900e-12
        self.assertAlmostEqual(kit_table("cell_fall").lookup(2e-9, 4e-15), expected, delta=1e-21)

    def test_covers_just_inside_and_just_past_the_top(self):
        table = kit_table("cell_fall")
        self.assertTrue(table.covers(1e-9, 10e-15 * (1 + 0.5e-6), 1e-6))
        self.assertFalse(table.covers(1e-9, 10e-15 * (1 + 2e-6), 1e-6))
        self.assertFalse(table.covers(10e-12 * (1 - 2e-6), 1e-15, 1e-6))

    def test_axis_index_as_opensta_finds_it(self):
        axis = [1.0, 2.0, 4.0]
        self.assertEqual([liberty_tables.find_axis_index(axis, value) for value in (0.5, 1.0, 2.0, 3.9, 4.0, 9.0)],
                         [0, 0, 1, 1, 1, 1])


class Statistics(unittest.TestCase):
    def test_median_in_both_orders(self):
        self.assertEqual(results.median([3.0, 1.0, 2.0]), 2.0)
        self.assertEqual(results.median([1.0, 2.0, 3.0]), 2.0)
        self.assertEqual(results.median([4.0, 1.0]), 2.5)

    def test_percentiles_interpolate_between_ranks(self):
        values = [10.0, 1.0, 4.0, 2.0, 3.0]
        self.assertAlmostEqual(results.percentile(values, 0.1), 1.4)
        self.assertAlmostEqual(results.percentile(values, 0.9), 7.6)
        self.assertAlmostEqual(results.percentile(list(reversed(values)), 0.9), 7.6)


class ReferenceTable(unittest.TestCase):
    def test_medians_per_cell_and_kind(self):
        errors, others = results.reference_summary(results.read_reference(CASES / "reference.csv"))
        self.assertEqual(others, 1)
        self.assertAlmostEqual(results.median(errors["gate_a"]["all"]), 0.1)
        self.assertEqual(len(errors["gate_a"]["all"]), 4)
        self.assertAlmostEqual(results.median(errors["gate_a"]["cell_rise"]), 0.1)
        self.assertAlmostEqual(results.median(errors["gate_a"]["cell_fall"]), 0.25)
        self.assertAlmostEqual(results.median(errors["gate_b"]["all"]), 0.125)
        self.assertNotIn("cell_rise", errors["gate_b"])

    def test_garbled_row_fails_naming_line(self):
        with self.assertRaisesRegex(results.InputError, r"reference_garbled\.csv:3: 'ninety' is not a number"):
            results.read_reference(CASES / "reference_garbled.csv")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(results.InputError, "is missing"):
            results.read_reference(CASES / "nothing.csv")


class KitError(unittest.TestCase):
    def test_errors_by_class_inside_the_kit_range(self):
        own = liberty_tables.read_tables(CASES / "ours.lib")
        kit = liberty_tables.read_tables(CASES / "kit.lib", ["gate_a"])
        classes, outside, lonely = results.kit_error(own, kit)
        key = ("combinational", "negative_unate", "fall", "delay")
        self.assertEqual(list(classes), [key])
        # ours 25, 40, 50, 60 ps against the kit's 20, 35, 30, 47.5 ps; the 10.1 fF column lies past the kit's 10 fF
        self.assertEqual(len(classes[key]), 4)
        self.assertEqual(outside[key], 2)
        self.assertAlmostEqual(results.median(classes[key]), (-0.125 * 5 / 3 - 0.2) / 2)
        self.assertAlmostEqual(results.percentile(classes[key], 0.1), -0.4 + 0.3 * (0.4 - 0.125 * 5 / 3))
        self.assertAlmostEqual(results.percentile(classes[key], 0.9), -0.2 + 0.7 * 0.075)
        self.assertEqual(lonely, [])

    def test_arc_without_kit_twin_is_listed(self):
        own = liberty_tables.read_tables(CASES / "ours.lib")
        classes, outside, lonely = results.kit_error(own, [])
        self.assertEqual(classes, {})
        self.assertEqual([(one.cell, one.related_pin, one.pin) for one in lonely], [("gate_a", "A", "Y")])


class Capacitances(unittest.TestCase):
    def corner(self, grid="grid.toml", figures="figures.csv"):
        folder = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        (folder / "gate_a").mkdir()
        (folder / "extract").mkdir()
        shutil.copy(CASES / grid, folder / "gate_a" / "grid.toml")
        shutil.copy(CASES / figures, folder / "gate_a" / "figures.csv")
        shutil.copy(CASES / "extract.json", folder / "extract" / "gate_a.json")
        return str(folder)

    def test_middle_point_per_series(self):
        rows = results.middle_rows(self.corner(), "gate_a")
        self.assertEqual(rows, [
            ["100", "2", "A", "Y", "none", "fall", "failed", "failed", "failed", "0.450"],
            ["100", "2", "A", "Y", "none", "rise", "1.750", "1.200", "0.150", "0.450"],
        ])

    def test_middle_must_be_an_index_point(self):
        with self.assertRaisesRegex(results.InputError, "slew_ps: the geometric mean of the ends"):
            results.middle_rows(self.corner(grid="grid_off_middle.toml"), "gate_a")

    def test_middle_just_inside_and_just_past_the_tolerance(self):
        self.assertEqual(results.middle_of([10, 100 * (1 + 0.5e-6), 1000], "axis"), 100 * (1 + 0.5e-6))
        with self.assertRaises(results.InputError):
            results.middle_of([10, 100 * (1 + 2e-6), 1000], "axis")

    def test_garbled_figures_fail_naming_line(self):
        with self.assertRaisesRegex(results.InputError, r"figures\.csv:2: ok is 'yes'"):
            results.middle_rows(self.corner(figures="figures_garbled.csv"), "gate_a")


class ArcTables(unittest.TestCase):
    def corner(self, tables="cin_cp.csv", left_out="left_out.txt"):
        """A corner folder as build/lib_small/ss_n40C_1v28 of a scratch build."""
        folder = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory())) / "lib_small" / "ss_n40C_1v28"
        (folder / "gate_a").mkdir(parents=True)
        (folder / "lib").mkdir()
        shutil.copy(CASES / "grid.toml", folder / "gate_a" / "grid.toml")
        shutil.copy(CASES / tables, folder / "lib" / "cin_cp_ss_n40C_1v28.csv")
        if left_out:
            shutil.copy(CASES / left_out, folder / "lib" / "left_out.txt")
        return str(folder)

    def test_range_and_middle_per_series(self):
        rows = results.arc_table_rows(self.corner(), "ss_n40C_1v28", ["gate_a"])
        self.assertEqual(rows, [
            ["A", "Y", "negative_unate", "-", "fall", "1.400 to 1.550", "1.500", "1.000 to 1.000", "1.000", "1.450",
             "1.550"],
            ["A", "Y", "negative_unate", "-", "rise", "1.500 to 1.820", "1.710", "0.750 to 0.940", "0.820", "1.660",
             "1.760"],
        ])

    def test_left_out_series_are_listed(self):
        build = pathlib.Path(self.corner()).parents[1]
        lines = results.arc_table_lines(str(build), "lib_small", ["gate_a"], "ss_n40C_1v28")
        self.assertEqual(lines[-1], "- gate_a A to Y negative_unate state B=1 input fall: left out of the arc tables, "
                                    "gate_a A to Y state B=1 input fall: point at slew 100 ps load 2 fF failed: no "
                                    "crossing of a threshold")
        self.assertEqual(sum(line.startswith("- ") for line in lines), 1)

    def test_garbled_row_fails_naming_line(self):
        with self.assertRaisesRegex(results.InputError, r"cin_cp_ss_n40C_1v28\.csv:5: '0\.9e-15x' is not a number"):
            results.arc_table_rows(self.corner(tables="cin_cp_garbled.csv"), "ss_n40C_1v28", ["gate_a"])

    def test_series_without_its_middle_point_fails(self):
        with self.assertRaisesRegex(results.InputError, r"gate_a A Y state - input rise has 0 rows at the middle"):
            results.arc_table_rows(self.corner(tables="cin_cp_no_middle.csv"), "ss_n40C_1v28", ["gate_a"])

    def test_cell_without_series_fails(self):
        with self.assertRaisesRegex(results.InputError, "holds no series of gate_b"):
            results.arc_table_rows(self.corner(), "ss_n40C_1v28", ["gate_a", "gate_b"])

    def test_missing_files_fail(self):
        with self.assertRaisesRegex(results.InputError, r"cin_cp_tt_025C_1v80\.csv is missing"):
            results.arc_table_rows(self.corner(), "tt_025C_1v80", ["gate_a"])
        build = pathlib.Path(self.corner(left_out=None)).parents[1]
        with self.assertRaisesRegex(results.InputError, r"left_out\.txt is missing"):
            results.arc_table_lines(str(build), "lib_small", ["gate_a"], "ss_n40C_1v28")


class Costs(unittest.TestCase):
    def corner(self, records):
        folder = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        for job, record in records.items():
            (folder / "jobs" / job).mkdir(parents=True)
            shutil.copy(CASES / record, folder / "jobs" / job / "done.json")
        return str(folder)

    def test_jobs_add_up_per_cell(self):
        costs = results.job_cost(self.corner({"gate_a.A": "done_a.json", "gate_a.B": "done_b.json"}), ["gate_a"])
        self.assertEqual(costs, {"gate_a": [2, 36, 1, 12.0]})

    def test_garbled_record_fails_naming_it(self):
        with self.assertRaisesRegex(results.InputError, r"gate_a\.B/done\.json: points is missing or not a number"):
            results.job_cost(self.corner({"gate_a.A": "done_a.json", "gate_a.B": "done_garbled.json"}), ["gate_a"])

    def test_cell_without_jobs_fails(self):
        with self.assertRaisesRegex(results.InputError, "no job record of gate_b"):
            results.job_cost(self.corner({"gate_a.A": "done_a.json"}), ["gate_a", "gate_b"])


class WholePage(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        build = self.folder / "build" / "lib_small"
        for corner in results.CORNERS:
            cell = build / corner / "gate_a"
            cell.mkdir(parents=True)
            (build / corner / "extract").mkdir()
            (build / corner / "jobs" / "gate_a.A").mkdir(parents=True)
            shutil.copy(CASES / "grid.toml", cell / "grid.toml")
            shutil.copy(CASES / "figures.csv", cell / "figures.csv")
            shutil.copy(CASES / "extract.json", build / corner / "extract" / "gate_a.json")
            shutil.copy(CASES / "done_a.json", build / corner / "jobs" / "gate_a.A" / "done.json")
            (build / corner / "lib").mkdir()
            shutil.copy(CASES / "cin_cp.csv", build / corner / "lib" / f"cin_cp_{corner}.csv")
            shutil.copy(CASES / "left_out.txt", build / corner / "lib" / "left_out.txt")
        shutil.copy(CASES / "ours.lib", build / results.KIT_ERROR_CORNER / "lib" / "unceff_ss_n40C_1v28.lib")
        kit = self.folder / "pdk" / "sky130A" / "libs.ref" / "lib_small" / "lib"
        kit.mkdir(parents=True)
        shutil.copy(CASES / "kit.lib", kit / "lib_small__ss_n40C_1v28.lib")
        (self.folder / "signoff" / "models").mkdir(parents=True)
        (self.folder / "signoff" / "report.json").write_text('{"verdict": "OPEN"}\n')
        shutil.copy(CASES / "reference.csv", self.folder / "signoff" / "models" / "reference.tt_025C_1v80.csv")
        self.enterContext(unittest.mock.patch.dict(os.environ, {"PDK_ROOT": str(self.folder / "pdk")}))

    def run_main(self):
        out = self.folder / "doc" / "results_tables.md"
        printed, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
            status = results.main(["--build", str(self.folder / "build"), "--signoff", str(self.folder / "signoff"),
                                   "--config", str(CASES / "unceff.toml"), "--out", str(out)])
        return status, out.read_text(), printed.getvalue() + errors.getvalue()

    def test_every_table_is_written(self):
        status, text, printed = self.run_main()
        self.assertEqual(status, 0, printed)
        self.assertTrue(text.startswith("Generated by tools/results.py from the build folder"))
        self.assertIn("report.json` (written ", text.splitlines()[0])
        self.assertRegex(text, r"\| combinational \| negative_unate \| fall \| -20\.4 % \| -34\.\d % \| -14\.\d % \| 4 \| 2 \|")
        self.assertIn("| gate_a | 4 | 10.0 % |", text)
        self.assertIn("| gate_a | 1 | 18 | 1 | 9.0 | 0.500 |", text)
        self.assertIn("| gate_a | A | Y | negative_unate | - | rise | 1.500 to 1.820 | 1.710 | 0.750 to 0.940 | 0.820 | "
                      "1.660 | 1.760 |", text)
        self.assertIn("$PDK_ROOT/sky130A/libs.ref/lib_small/lib/lib_small__ss_n40C_1v28.lib", text)
        self.assertNotIn("Not written", text)

    def test_missing_reference_is_said_and_fails(self):
        (self.folder / "signoff" / "models" / "reference.tt_025C_1v80.csv").unlink()
        status, text, printed = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("reference.tt_025C_1v80.csv is missing", text)
        self.assertIn("reference.tt_025C_1v80.csv is missing", printed)
        self.assertIn("with 7 of 8 tables", printed)


if __name__ == "__main__":
    unittest.main()
