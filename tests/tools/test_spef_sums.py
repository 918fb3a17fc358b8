import contextlib
import io
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import spef_sums  # noqa: E402

FIXTURES = ROOT / "tests" / "fixtures" / "nets"
CASES = ROOT / "tests" / "cases" / "nets"


def run(path):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = spef_sums.main([str(path)])
    return status, output.getvalue(), errors.getvalue()


def rows(text):
    lines = text.splitlines()
    return lines[0], {fields[0]: tuple(map(float, fields[1:])) for fields in (line.split(",") for line in lines[1:])}


class SpefSumsTest(unittest.TestCase):
    def test_sums_of_the_probe_spef(self):
        status, output, _ = run(FIXTURES / "t.spef")
        self.assertEqual(status, 0)
        header, nets = rows(output)
        self.assertEqual(header, "net,total_ff,cap_ff,res_ohm")
        self.assertEqual(list(nets), ["p0", "p1", "p2"])
        total, capacitance, resistance = nets["p1"]
        self.assertAlmostEqual(total, 8.7433, places=12)
        self.assertAlmostEqual(capacitance, 1.59966 + 4.37165 + 2.77199, places=12)
        self.assertAlmostEqual(resistance, 11.589 + 77.8133 + 44.953 + 11.589, places=9)

    def test_coupling_counts_in_both_nets(self):
        status, output, _ = run(FIXTURES / "pair.spef")
        self.assertEqual(status, 0)
        _, nets = rows(output)
        self.assertAlmostEqual(nets["a0"][1], 0.912347 * 2 + 2.36078, places=12)
        self.assertAlmostEqual(nets["b0"][1], 0.944815 * 2 + 2.36078 + 0.0530592, places=12)

    def test_femtofarads_and_kiloohms(self):
        _, picofarads, _ = run(FIXTURES / "t.spef")
        status, femtofarads, _ = run(CASES / "ff_kohm.spef")
        self.assertEqual(status, 0)
        for name, values in rows(picofarads)[1].items():
            for expected, found in zip(values, rows(femtofarads)[1][name]):
                self.assertAlmostEqual(found, expected, delta=1e-12 * expected)

    def test_refuses_an_unparsed_line(self):
        for case, where in [("unparsed_value.spef", ":47: "), ("unparsed_keyword.spef", ":49: "),
                            ("not_spef.spef", ":2: ")]:
            status, output, errors = run(CASES / case)
            self.assertNotEqual(status, 0, case)
            self.assertEqual(output, "", case)
            self.assertIn(case + where, errors)

    def test_refuses_a_cut_file(self):
        status, _, errors = run(CASES / "cut_inside_net.spef")
        self.assertNotEqual(status, 0)
        self.assertIn("ends inside net p1", errors)

    def test_refuses_a_missing_file(self):
        status, _, errors = run(CASES / "absent.spef")
        self.assertNotEqual(status, 0)
        self.assertIn("cannot read", errors)


if __name__ == "__main__":
    unittest.main()
