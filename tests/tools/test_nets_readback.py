import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

import nets_readback  # noqa: E402

FIXTURES = ROOT / "tests" / "fixtures" / "nets"

# nets.csv of the probe's t.spef as unceff writes it, farads and ohms
ROWS = {
    "p0": ("2.84399e-15", "2.844e-15", "29.3353"),
    "p1": ("8.7433e-15", "8.7433e-15", "145.9443"),
    "p2": ("6.00604e-16", "6.00604e-16", "19.4719"),
}


class NetsReadbackTest(unittest.TestCase):
    def setUp(self):
        self.build = pathlib.Path(tempfile.mkdtemp())
        self.folder = self.build / "ss_n40C_1v28" / "paths" / "t"
        self.folder.mkdir(parents=True)
        shutil.copy(FIXTURES / "t.spef", self.folder / "t.spef")

    def tearDown(self):
        shutil.rmtree(self.build)

    def write(self, rows):
        text = "net,driver,receivers,nodes,resistors,capacitors,coupling,spef_total,capacitance,resistance\n"
        for net, (total, capacitance, resistance) in rows.items():
            text += f"{net},x,y,2,1,2,0,{total},{capacitance},{resistance}\n"
        (self.folder / "nets.csv").write_text(text)

    def run_check(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = nets_readback.main(str(self.build))
        return status, output.getvalue()

    def test_agreeing_networks_pass(self):
        self.write(ROWS)
        status, output = self.run_check()
        self.assertEqual(status, 0, output)
        self.assertIn("12 of 12 figures of 1 paths agree", output)

    def test_resistance_just_past_the_share_fails(self):
        for factor in (1 + 2e-9, 1 - 2e-9):
            rows = dict(ROWS)
            rows["p1"] = (ROWS["p1"][0], ROWS["p1"][1], repr(145.9443 * factor))
            self.write(rows)
            status, output = self.run_check()
            self.assertEqual(status, 1, output)
            self.assertIn("net p1: resistance", output)

    def test_resistance_just_inside_the_share_passes(self):
        rows = dict(ROWS)
        rows["p1"] = (ROWS["p1"][0], ROWS["p1"][1], repr(145.9443 * (1 + 0.5e-9)))
        self.write(rows)
        self.assertEqual(self.run_check()[0], 0)

    def test_d_net_figure_against_the_printed_digits(self):
        spef = (FIXTURES / "t.spef").read_text()
        for total, status in (("0.0087435", 1), ("0.00874338", 0)):
            (self.folder / "t.spef").write_text(spef.replace("*D_NET *2 0.0087433", "*D_NET *2 " + total))
            rows = dict(ROWS)
            rows["p1"] = (total + "e-12", ROWS["p1"][1], ROWS["p1"][2])
            self.write(rows)
            result, output = self.run_check()
            self.assertEqual(result, status, output)
            if status:
                self.assertIn("net p1: capacitance against the D_NET total", output)

    def test_a_net_missing_from_the_networks_fails(self):
        self.write({net: ROWS[net] for net in ("p0", "p1")})
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("against the SPEF's", output)

    def test_missing_or_garbled_inputs_fail(self):
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("no nets.csv", output)
        (self.folder / "nets.csv").write_text("net;total\n")
        self.assertEqual(self.run_check()[0], 1)
        self.write(ROWS)
        (self.folder / "t.spef").write_text("*SPEF garbled\n*D_NET\n")
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("tools/spef_sums.py exited", output)
        shutil.rmtree(self.build / "ss_n40C_1v28")
        self.assertEqual(self.run_check()[0], 1)


if __name__ == "__main__":
    unittest.main()
