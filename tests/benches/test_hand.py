"""The hand check's own tests (benches/hand/check.py): its limit just inside and just past on
either side, its readers on garbled and missing input, and the load's hand resistance."""
import tempfile
import unittest
from pathlib import Path

from benches.hand import check


class Within(unittest.TestCase):
    def test_just_inside_passes_either_side(self):
        self.assertTrue(check.within(124.9, 100.0, "t"))
        self.assertTrue(check.within(75.1, 100.0, "t"))

    def test_just_past_fails_either_side(self):
        self.assertFalse(check.within(125.1, 100.0, "t"))
        self.assertFalse(check.within(74.9, 100.0, "t"))

    def test_a_factor_of_two_and_a_wrong_sense_fail(self):
        self.assertFalse(check.within(200.0, 100.0, "t"))
        self.assertFalse(check.within(50.0, 100.0, "t"))
        self.assertFalse(check.within(-100.0, 100.0, "t"))

    def test_a_hand_figure_not_positive_fails(self):
        with self.assertRaises(check.Fail):
            check.within(1.0, 0.0, "t")


class NormalMode(unittest.TestCase):
    def test_limits_just_inside_and_past_either_way(self):
        self.assertTrue(check.quiet(9.9e-9, 9.9e-9, 0.049))
        self.assertTrue(check.quiet(-9.9e-9, -9.9e-9, 0.0))
        self.assertFalse(check.quiet(10.1e-9, 0.0, 0.0))
        self.assertFalse(check.quiet(-10.1e-9, 0.0, 0.0))
        self.assertFalse(check.quiet(0.0, 10.1e-9, 0.0))
        self.assertFalse(check.quiet(0.0, -10.1e-9, 0.0))
        self.assertFalse(check.quiet(0.0, 0.0, 0.051))


class LeakLine(unittest.TestCase):
    GOOD = "detector: pol 1 gleak 0.000121 drop 0.0978 vtail 0.3826 vlow 0.811 vtest 1.074\n"

    def test_reads_pol_1(self):
        self.assertEqual(check.leak_line("x\n" + self.GOOD, "t"), (0.000121, 0.0978, 0.3826))

    def test_garbled_line_fails(self):
        with self.assertRaises(check.Fail):
            check.leak_line(self.GOOD.replace("drop 0.0978", "drop nan0"), "t")
        with self.assertRaises(check.Fail):
            check.leak_line(self.GOOD.replace(" vtest 1.074", ""), "t")

    def test_no_flagged_point_fails(self):
        with self.assertRaises(check.Fail):
            check.leak_line("detector: FLAG never sets within the sweep (pol 1)\n", "t")
        with self.assertRaises(check.Fail):
            check.leak_line(self.GOOD.replace("pol 1", "pol 0"), "t")

    def test_not_a_leak_fails(self):
        with self.assertRaises(check.Fail):
            check.leak_line(self.GOOD.replace("gleak 0.000121", "gleak 0"), "t")


class Figure(unittest.TestCase):
    def write(self, text):
        d = tempfile.mkdtemp()
        p = Path(d) / "run.log"
        p.write_text(text)
        return p

    def test_one_value_is_read(self):
        self.assertEqual(check.figure(self.write("n_max = 4.2e+01\n"), "n_max"), 42.0)

    def test_missing_twice_garbled_and_no_file_fail(self):
        for text in ("", "n_max = 1\nn_max = 2\n", "n_max = forty\n", "n_max = inf\n"):
            with self.subTest(text=text), self.assertRaises(check.Fail):
                check.figure(self.write(text), "n_max")
        with self.assertRaises(check.Fail):
            check.figure(Path(tempfile.mkdtemp()) / "none.log", "n_max")


class Load(unittest.TestCase):
    def test_rppd_of_cml_buf_by_hand(self):
        # 260 Ohm/sq x 4.395 / 0.506 + 2 x 35 / 0.5 = 2398 Ohm: the kit's typical sheet, the CDL's size
        self.assertAlmostEqual(check.rppd_ohm(260.0, 0.5, 4.395), 2398.2, delta=0.5)

    def test_a_missing_resistor_corner_fails(self):
        d = Path(tempfile.mkdtemp())
        (d / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n")
        self.assertEqual(check.rppd_sheet(d, "res_typ"), 260.0)
        with self.assertRaises(check.Fail):
            check.rppd_sheet(d, "res_wcs")
        (d / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_other = 1\n.ENDL res_typ\n")
        with self.assertRaises(check.Fail):
            check.rppd_sheet(d, "res_typ")


if __name__ == "__main__":
    unittest.main()
