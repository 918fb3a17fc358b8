import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
# inv_1, nand2_1, a22oi_1, nand3_4 and buf_8 from one of our runs, which maps small.v
FIVE_CELLS = ROOT / "tests" / "cases" / "paths" / "five_cells_ss_n40C_1v28.lib"
INVERTER = "sky130_fd_sc_hd__inv_1"


def cell_group(text, cell):
    """The whole group of one cell, from its `cell (` line to its closing brace line."""
    start = re.search(rf"^  cell \({cell}\) {{\n", text, re.MULTILINE).start()
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return text[start:end]


class MapCheck(unittest.TestCase):
    """tests/map_check.sh with Yosys on cut libraries: the copy without inverters must fail in ABC."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = pathlib.Path(folder.name)
        for relative in ("tests/map_check.sh", "tcl/map_check.ys", "tests/cases/map/small.v"):
            (self.root / relative).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / relative, self.root / relative)
        self.five_cells = FIVE_CELLS.read_text()
        self.inverter = cell_group(self.five_cells, INVERTER)

    def check(self, name, text):
        path = self.root / f"{name}.lib"
        path.write_text(text)
        return subprocess.run(["bash", "tests/map_check.sh", str(path)], cwd=self.root, capture_output=True, text=True)

    def test_one_inverter_passes(self):
        run = self.check("one_inverter", self.five_cells)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("ABC fails as expected", run.stdout)

    def test_second_inverter_is_dropped_too(self):
        second = self.inverter.replace(INVERTER, "sky130_fd_sc_hd__inv_2")
        run = self.check("two_inverters", self.five_cells.replace(self.inverter, self.inverter + second))
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("ABC fails as expected", run.stdout)
        self.assertIn("without sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2: ABC fails as expected", run.stdout)

    def test_no_inverter_fails(self):
        run = self.check("no_inverter", self.five_cells.replace(self.inverter, ""))
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertIn("FAIL map_check no_inverter without inverters: the library holds no cell", run.stdout)

    def test_inverter_group_that_does_not_close_fails(self):
        cut = self.five_cells.index(self.inverter) + len(self.inverter) // 2
        run = self.check("unclosed", self.five_cells[:cut])
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertIn("FAIL map_check unclosed without inverters: a cell group", run.stdout)


if __name__ == "__main__":
    unittest.main()
