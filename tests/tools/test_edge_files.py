import contextlib
import io
import pathlib
import re
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import edge_files  # noqa: E402

CASES = ROOT / "tests" / "cases" / "edge"
SHAPE = (CASES / "gompertz.toml").read_text()
# Both libraries were written by unceff from one inv_1 build at ss_n40C_1v28 with the Gompertz shape. The ramp one is
# the liberty stage run again with --edge ramp, so only its waveform, not its tables, is a ramp's.
DRIVER_LIBRARY = CASES / "driver_ss_n40C_1v28.lib"
RAMP_LIBRARY = CASES / "ramp_ss_n40C_1v28.lib"

CONFIG = 'kit = "sky130"\nseed = 1\n'
DRIVER = '\n[edge]\nkind = "driver"\nshape = "config/edge.toml"\n'
SIGNOFF = 'include = {include}\nname = "unceff"\n'
LIMITS = 'kind = "models"\n'


class Tree:
    """A repository of the three files that name the edge, in a temporary folder."""

    def __init__(self, test, config=CONFIG, include='"signoff/unceff.limits.toml"', shape=None, extra=None):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.root = pathlib.Path(folder.name)
        files = {"config/unceff.toml": config, "signoff/unceff.toml": SIGNOFF.format(include=include),
                 "signoff/unceff.limits.toml": LIMITS}
        if shape is not None:
            files["config/edge.toml"] = shape
        files.update(extra or {})
        for name, text in files.items():
            path = self.root / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)

    def run(self, *libraries):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = edge_files.main(["--root", str(self.root), *map(str, libraries)])
        return status, output.getvalue()


BOTH = '["signoff/unceff.limits.toml", "config/edge.toml"]'


class EdgeFiles(unittest.TestCase):
    def test_the_repository_passes(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = edge_files.main(["--root", str(ROOT)])
        self.assertEqual(status, 0, output.getvalue())

    def test_ramp_without_a_shape_passes(self):
        status, output = Tree(self).run()
        self.assertEqual(status, 0, output)
        self.assertIn("edge_files: pass, edge ramp", output)

    def test_ramp_with_an_unused_shape_file_passes(self):
        status, output = Tree(self, shape=SHAPE).run()
        self.assertEqual(status, 0, output)

    def test_ramp_while_the_signoff_takes_the_shape_fails(self):
        status, output = Tree(self, include=BOTH, shape=SHAPE).run()
        self.assertEqual(status, 1, output)
        self.assertIn("edge is a ramp, but the sign-off takes [models] waveform from config/edge.toml", output)

    def test_driver_with_all_three_on_one_file_passes(self):
        status, output = Tree(self, config=CONFIG + DRIVER, include=BOTH, shape=SHAPE).run()
        self.assertEqual(status, 0, output)
        self.assertIn("edge driver", output)

    def test_driver_without_the_shape_file_fails_clearly(self):
        status, output = Tree(self, config=CONFIG + DRIVER, include=BOTH).run()
        self.assertEqual(status, 1, output)
        self.assertIn("config/edge.toml is missing, and the configuration's edge is driver", output)
        self.assertIn("includes config/edge.toml, which does not exist", output)

    def test_driver_not_included_by_the_signoff_fails(self):
        status, output = Tree(self, config=CONFIG + DRIVER, shape=SHAPE).run()
        self.assertEqual(status, 1, output)
        self.assertIn("does not include config/edge.toml, so the sign-off simulates a ramp", output)

    def test_driver_from_another_file_fails(self):
        config = CONFIG + DRIVER.replace("config/edge.toml", "tests/cases/edge/gompertz.toml")
        status, output = Tree(self, config=config, include=BOTH, shape=SHAPE,
                              extra={"tests/cases/edge/gompertz.toml": SHAPE}).run()
        self.assertEqual(status, 1, output)
        self.assertIn("shape is tests/cases/edge/gompertz.toml, not config/edge.toml", output)

    def test_a_second_waveform_in_the_signoff_fails(self):
        include = '["signoff/unceff.limits.toml", "config/edge.toml", "signoff/other.toml"]'
        status, output = Tree(self, config=CONFIG + DRIVER, include=include, shape=SHAPE,
                              extra={"signoff/other.toml": SHAPE}).run()
        self.assertEqual(status, 1, output)
        self.assertIn("from signoff/other.toml as well as config/edge.toml", output)

    def test_a_waveform_written_in_the_signoff_itself_fails(self):
        extra = {"signoff/unceff.limits.toml": LIMITS + "[models]\nwaveform = [[0, 0], [1, 1]]\n"}
        status, output = Tree(self, config=CONFIG + DRIVER, include=BOTH, shape=SHAPE, extra=extra).run()
        self.assertEqual(status, 1, output)
        self.assertIn("from signoff/unceff.limits.toml as well", output)

    def test_a_shape_file_with_another_key_cannot_be_used(self):
        shape = SHAPE.replace("[models]", "name = \"edge\"\n[models]")
        status, output = Tree(self, config=CONFIG + DRIVER, include=BOTH, shape=shape).run()
        self.assertEqual(status, 2, output)
        self.assertIn("holds name, but a shape file may hold only [models] waveform", output)

    def test_garbled_files_cannot_be_checked(self):
        cases = {
            "shape": dict(config=CONFIG + DRIVER, include=BOTH, shape=SHAPE.replace("[0, 0.5],", "[0, low],")),
            "config": dict(config=CONFIG + "[edge\n"),
            "kind": dict(config=CONFIG + '[edge]\nkind = "square"\n'),
            "signoff": dict(include='"signoff/unceff.limits.toml'),
            "pairs": dict(config=CONFIG + DRIVER, include=BOTH, shape="[models]\nwaveform = [[0, 0, 1], [1, 1]]\n"),
        }
        for name, arguments in cases.items():
            with self.subTest(name):
                status, output = Tree(self, **arguments).run()
                self.assertEqual(status, 2, output)
                self.assertTrue(output.startswith("edge_files: "), output)


class Libraries(unittest.TestCase):
    def shape(self):
        return edge_files.read_shape(CASES / "gompertz.toml")

    def changed(self, source, old, new, count=1):
        text = source.read_text()
        self.assertIn(old, text)
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / source.name
        path.write_text(text.replace(old, new, count))
        return path

    def test_written_libraries_match_their_edge(self):
        self.assertEqual(edge_files.library_problems(DRIVER_LIBRARY, self.shape()), [])
        self.assertEqual(edge_files.library_problems(RAMP_LIBRARY, None), [])

    def test_a_library_of_the_other_edge_fails(self):
        problems = edge_files.library_problems(RAMP_LIBRARY, self.shape())
        self.assertTrue(any("not those of the configured edge" in problem for problem in problems), problems)
        problems = edge_files.library_problems(DRIVER_LIBRARY, None)
        self.assertTrue(any("not named ramp" in problem for problem in problems), problems)

    def test_a_name_defined_nowhere_fails(self):
        path = self.changed(DRIVER_LIBRARY, 'driver_waveform_fall : "unceff_inv_1_edge"',
                            'driver_waveform_fall : "unceff_inv_1_edges"')
        problems = edge_files.library_problems(path, self.shape())
        self.assertEqual(len(problems), 1, problems)
        self.assertIn("names driver_waveform_fall unceff_inv_1_edges, which the library does not define", problems[0])

    def test_a_cell_that_names_no_edge_fails(self):
        path = self.changed(RAMP_LIBRARY, '    driver_waveform_rise : "ramp";\n', "")
        problems = edge_files.library_problems(path, None)
        self.assertEqual(len(problems), 1, problems)
        self.assertIn("has no driver_waveform_rise", problems[0])

    def test_times_just_past_the_tolerance_fail(self):
        # the 80 % point of the 1.77 ns row: its span between the slew thresholds may be 1.77e-7 ns off
        path = self.changed(DRIVER_LIBRARY, "2.935849813,", "2.935850063,")
        problems = edge_files.library_problems(path, self.shape())
        self.assertTrue(problems)
        self.assertIn("spans", problems[0])
        path = self.changed(DRIVER_LIBRARY, "2.935849813,", "2.935849913,")
        self.assertEqual(edge_files.library_problems(path, self.shape()), [])

        # the 99.5 % point of the same row, outside the thresholds: 1e-7 of (1 + 3.6) slews, or 8.1e-7 ns
        path = self.changed(DRIVER_LIBRARY, "6.345460365,", "6.345461365,")
        problems = edge_files.library_problems(path, self.shape())
        self.assertEqual(len(problems), 2, problems)
        self.assertIn("reaches share 0.995 at 6.345461365", problems[0])
        path = self.changed(DRIVER_LIBRARY, "6.345460365,", "6.345460965,")
        self.assertEqual(edge_files.library_problems(path, self.shape()), [])

    def test_garbled_rows_fail(self):
        path = self.changed(DRIVER_LIBRARY, "6.345460365,", "nan,")
        problems = edge_files.library_problems(path, self.shape())
        self.assertTrue(any("'nan' is not a finite number" in problem for problem in problems), problems)
        path = self.changed(DRIVER_LIBRARY, "6.345460365, ", "")
        problems = edge_files.library_problems(path, self.shape())
        self.assertTrue(any("values are not 7 rows of 17" in problem for problem in problems), problems)

    def test_an_unreadable_library_cannot_be_checked(self):
        with self.assertRaisesRegex(edge_files.CannotRun, "cannot read"):
            edge_files.library_problems(CASES / "not_there.lib", None)
        path = self.changed(RAMP_LIBRARY, "  cell (sky130_fd_sc_hd__inv_1) {", "  cell (sky130_fd_sc_hd__inv_1 {")
        with self.assertRaises(edge_files.CannotRun):
            edge_files.library_problems(path, None)

    def test_libraries_are_checked_against_the_configured_edge(self):
        tree = Tree(self, config=CONFIG + DRIVER, include=BOTH, shape=SHAPE)
        status, output = tree.run(DRIVER_LIBRARY)
        self.assertEqual(status, 0, output)
        status, output = tree.run(DRIVER_LIBRARY, RAMP_LIBRARY)
        self.assertEqual(status, 1, output)
        self.assertTrue(re.search(r"ramp_ss_n40C_1v28\.lib:\d+: normalized_driver_waveform ramp", output), output)


if __name__ == "__main__":
    unittest.main()
