import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "tools"))

import cut_liberty  # noqa: E402

LIBRARY = """library (x) {
  time_unit : "1ns";
  cell ("a") {
    pin ("A") {
      receiver_capacitance () {
        receiver_capacitance1_rise ("t") { values ("1"); }
      }
      capacitance : 1;
    }
  }
  cell ("b") {
    area : 2;
  }
}
"""


class CutLibertyTest(unittest.TestCase):
    def test_keeps_header_and_named_cell_without_receiver_groups(self):
        text = cut_liberty.cut(LIBRARY, ["a"])
        self.assertIn('time_unit : "1ns";', text)
        self.assertIn('cell ("a")', text)
        self.assertIn("capacitance : 1;", text)
        self.assertNotIn("receiver_capacitance", text)
        self.assertNotIn('cell ("b")', text)
        self.assertEqual(text.count("{"), text.count("}"))

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(ValueError, "no cell c"):
            cut_liberty.cut(LIBRARY, ["a", "c"])

    def test_unclosed_group_fails(self):
        with self.assertRaisesRegex(ValueError, "never closed"):
            cut_liberty.cut(LIBRARY[:-4], ["b"])


if __name__ == "__main__":
    unittest.main()
