import contextlib
import io
import math
import os
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIXTURES = ROOT / "tests" / "fixtures" / "nets"
CASES = ROOT / "tests" / "cases" / "nets"
sys.path.insert(0, str(ROOT / "tools"))

import wire_check  # noqa: E402

# The fixtures are OpenROAD's own output (tests/fixtures/nets/README). straight_r_doubled.spef is straight.spef with
# every resistor of n1 doubled. The other faulty inputs are written by each test into a scratch folder.


def platform():
    return pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd"


def tech_lef():
    return platform() / "lef" / "sky130_fd_sc_hd.tlef"


def run(*arguments):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = wire_check.main([str(argument) for argument in arguments])
    return status, output.getvalue()


def straight(spef=None, def_file=None, lef=None, net="n1", *extra):
    return run(spef or FIXTURES / "straight.spef", def_file or FIXTURES / "straight.def", lef or tech_lef(), net,
               *extra)


class Scratch:
    def __enter__(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="wire_check_"))
        return self

    def __exit__(self, *_):
        shutil.rmtree(self.folder)

    def edited(self, source, old, new, name=None):
        text = pathlib.Path(source).read_text(encoding="utf-8")
        if old not in text:
            raise AssertionError(f"{old!r} is not in {source}")
        path = self.folder / (name or pathlib.Path(source).name)
        path.write_text(text.replace(old, new, 1), encoding="utf-8")
        return path


class StraightWire(unittest.TestCase):
    def test_fixture_passes_with_its_figures(self):
        status, output = straight()
        self.assertEqual(status, 0, output)
        self.assertIn("longest straight wire: met1, 99.360 um, width 0.14 um: R 88.71 ohm, C 8.4201 fF", output)
        self.assertIn("other wires: 2 segments, 1.545 um: R 1.38 ohm, C 0.1309 fF", output)
        self.assertIn("vias: 2 (L1M1_PR_MR, L1M1_PR_MR): R 18.50 ohm", output)
        self.assertIn("cut layer mcon: resistance from", output)
        self.assertIn("hand: R 108.59 ohm, C 8.5510 fF", output)
        self.assertIn("SPEF: R 145.34 ohm (3 resistors), C 8.7003 fF (4 capacitors)", output)
        self.assertIn("SPEF over hand: R 1.338, C 1.017", output)
        self.assertTrue(output.endswith("wire_check: pass\n"))

    def test_doubled_resistance_fails(self):
        status, output = straight(spef=CASES / "straight_r_doubled.spef")
        self.assertEqual(status, 1, output)
        self.assertIn("SPEF over hand: R 2.677, C 1.017", output)
        self.assertIn("wire_check: FAIL", output)

    def test_halved_capacitance_fails(self):
        with Scratch() as scratch:
            text = (FIXTURES / "straight.spef").read_text(encoding="utf-8")
            for old, new in (("*D_NET *2 0.00870031", "*D_NET *2 0.004350155"), ("1 *5:A 7.54373e-05", "1 *5:A 3.771865e-05"),
                             ("3 *2:6 0.00435016", "3 *2:6 0.00217508"), ("4 *2:4 0.00427472", "4 *2:4 0.00213736")):
                self.assertIn(old, text)
                text = text.replace(old, new)
            (scratch.folder / "halved.spef").write_text(text, encoding="utf-8")
            status, output = straight(spef=scratch.folder / "halved.spef")
        self.assertEqual(status, 1, output)
        self.assertIn("SPEF over hand: R 1.338, C 0.509", output)

    def test_bound_on_both_sides(self):
        for ratio in (math.sqrt(2) * (1 - 1e-9), 1 / math.sqrt(2) * (1 + 1e-9), 1.0):
            self.assertTrue(wire_check.within(ratio), ratio)
        for ratio in (math.sqrt(2) * (1 + 1e-9), 1 / math.sqrt(2) * (1 - 1e-9), 2.0, 0.5):
            self.assertFalse(wire_check.within(ratio), ratio)


class CouplingFixture(unittest.TestCase):
    def test_three_field_capacitors_are_summed(self):
        resistance, capacitance, total, resistors, capacitors = wire_check.read_spef_net(
            FIXTURES / "three_stage.spef", "n1")
        self.assertEqual((resistors, capacitors), (3, 10))
        self.assertAlmostEqual(capacitance, total, delta=1e-3 * total)
        lines = (FIXTURES / "three_stage.spef").read_text(encoding="utf-8").splitlines()
        self.assertTrue(any(len(line.split()) == 4 and line.split()[1].startswith("*2:")
                            and line.split()[2].startswith("*3:") for line in lines))


class Refusals(unittest.TestCase):
    def assertCannotRun(self, result, *parts):
        status, output = result
        self.assertEqual(status, 2, output)
        for part in parts:
            self.assertIn(part, output)

    def test_missing_files(self):
        self.assertCannotRun(straight(spef=CASES / "none.spef"), "cannot read SPEF", "none.spef")
        self.assertCannotRun(straight(def_file=CASES / "none.def"), "cannot read DEF", "none.def")
        self.assertCannotRun(straight(lef=CASES / "none.tlef"), "cannot read tech LEF", "none.tlef")

    def test_net_not_found(self):
        self.assertCannotRun(straight(net="n9"), "no net n9 in NETS")
        with Scratch() as scratch:
            spef = scratch.edited(FIXTURES / "straight.spef", "*2 n1", "*2 n7")
            self.assertCannotRun(straight(spef=spef), "no *D_NET for net n1")

    def test_garbled_spef(self):
        with Scratch() as scratch:
            spef = scratch.edited(FIXTURES / "straight.spef", "2 *2:4 *2:6 119.963", "2 *2:4 *2:6 119,963")
            self.assertCannotRun(straight(spef=spef), f"{spef}:49: '119,963' is not a number")
            spef = scratch.edited(FIXTURES / "straight.spef", "2 *2:4 *2:6 119.963", "2 *2:4 119.963")
            self.assertCannotRun(straight(spef=spef), f"{spef}:49: cannot parse the *RES line")
            spef = scratch.edited(FIXTURES / "straight.spef", "*R_UNIT 1 OHM", "*R_UNIT 1 OHMS")
            self.assertCannotRun(straight(spef=spef), "cannot parse '*R_UNIT 1 OHMS'")
            spef = scratch.edited(FIXTURES / "straight.spef", "*D_NET *2 0.00870031", "*D_NET *2 0.0174")
            self.assertCannotRun(straight(spef=spef), "*D_NET total of 17.4000 fF")

    def test_garbled_def(self):
        with Scratch() as scratch:
            def_file = scratch.edited(FIXTURES / "straight.def", "( 144900 * )", "( 144900 )")
            self.assertCannotRun(straight(def_file=def_file), "net n1: cannot parse the point ( 144900 )")
            def_file = scratch.edited(FIXTURES / "straight.def", "( 144900 * )", "( 144900 x )")
            self.assertCannotRun(straight(def_file=def_file), "'x' is not a number")
            def_file = scratch.edited(FIXTURES / "straight.def", "( 144900 * ) ( * 12070 )", "( 144900 12070 )")
            self.assertCannotRun(straight(def_file=def_file), "a diagonal segment on met1")
            def_file = scratch.edited(FIXTURES / "straight.def", "L1M1_PR_MR ( 144900", "L1M1_XX ( 144900")
            self.assertCannotRun(straight(def_file=def_file), "'L1M1_XX' in the routing is neither")

    def test_garbled_lef(self):
        with Scratch() as scratch:
            lef = scratch.edited(tech_lef(), "RESISTANCE RPERSQ 0.125 ;", "RESISTANCE RPERSQ 0.125x ;")
            self.assertCannotRun(straight(lef=lef), "'0.125x' is not a number")
            lef = scratch.edited(tech_lef(), "CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 10 ;")
            self.assertCannotRun(straight(lef=lef), "UNITS CAPACITANCE PICOFARADS 10 is not handled")
            lef = scratch.edited(tech_lef(), "END met1", "")
            self.assertCannotRun(straight(lef=lef), "ends inside LAYER met1")

    def test_values_the_lef_lacks_come_from_setrc(self):
        with Scratch() as scratch:
            lef = scratch.edited(tech_lef(), "  EDGECAPACITANCE 40.567E-6 ;\n  CAPACITANCE CPERSQDIST 25.7784E-6 ;", "")
            status, output = straight(None, None, lef, "n1", "--setrc", platform() / "setRC.tcl")
            self.assertIn("layer met1: R and C from", output)
            # setRC.tcl gives met1 0.8929 ohm/um, as the LEF does, but 0.172375 fF/um, twice the LEF's 0.0847 fF/um
            # over the 100.905 um of n1, so C misses by a factor of 2
            self.assertIn("hand: R 108.60 ohm, C 17.3935 fF", output)
            self.assertIn("SPEF over hand: R 1.338, C 0.500", output)
            self.assertEqual(status, 1, output)
            self.assertCannotRun(straight(None, None, lef, "n1", "--setrc", scratch.folder / "setRC.tcl"),
                                 "cannot read setRC.tcl")
            setrc = scratch.edited(platform() / "setRC.tcl", "-layer met1 -capacitance 1.72375E-04",
                                   "-layer met1 -capacitance 1.72375E-04x")
            self.assertCannotRun(straight(None, None, lef, "n1", "--setrc", setrc), "'1.72375E-04x' is not a number")


if __name__ == "__main__":
    unittest.main()
