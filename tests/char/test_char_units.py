import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char import characterise, config, gate, liberty, libparse, spice, verilog  # noqa: E402
from char.config import CharError  # noqa: E402
from char.executor import Executor  # noqa: E402

SCRATCH = ROOT / "build" / "char-units"
CORNER = config.Corner("typ_1p20V_25C", "tt", 1.2, 25)
SPEC = {"inputs": ["A", "A_N"], "outputs": {"Y": "A", "Y_N": "A_N"}}
PORTS = ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VTEST", "VDET"]
DIRECTIONS = {"A": "input", "A_N": "input", "Y": "output", "Y_N": "output", "VDD": "inout",
              "VSS": "inout", "VBN": "input", "VTEST": "inout", "VDET": "inout"}
LEVELS = {"A": ["vdd - 0.42", "vdd"], "A_N": ["vdd - 0.42", "vdd"]}
POINT = gate.Point("cml_buf", "typ_1p20V_25C", 25, 10)
TH = gate.Thresholds()
LAY = gate.layout(TH, POINT.slew_ps * 1e-12)
STEP = 0.5e-12


def scratch(test):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=type(test).__name__ + "-", dir=SCRATCH))
    test.addCleanup(shutil.rmtree, folder, ignore_errors=True)
    return folder


def buf():
    return config.Cell("cml_buf", list(PORTS), dict(DIRECTIONS), dict(LEVELS))


def pulse(t, at, charge, half=15e-12):
    """A triangle of current that carries charge and is exactly zero beyond `half` of its peak."""
    return charge / half * np.clip(1 - np.abs(t - at) / half, 0, None)


class Waves:
    """A cml_buf transient drawn in numpy, in the columns that gate.deck saves."""

    def __init__(self, t=None, low=(0.80, 0.80), high=(1.19, 1.19), delay=20e-12, slew=30e-12,
                 cap=2e-15, static=200e-6):
        self.t = np.arange(0, LAY.stop + STEP, STEP) if t is None else np.asarray(t, float)
        t = self.t
        swing = 0.42
        self.a = self.ramp(0.78, 1.2, LAY.ramp / 2, 0.0)
        self.a_n = self.ramp(1.2, 0.78, LAY.ramp / 2, 0.0)
        full = slew / ((TH.upper - TH.lower) / 100)
        self.y = self.ramp(low[0], high[0], full / 2, delay)
        self.y_n = self.ramp(high[1], low[1], full / 2, delay)
        self.i_dut = np.full(len(t), -static)
        extra = pulse(t, LAY.t_rise + delay, -20e-15) + pulse(t, LAY.t_fall + delay, -20e-15)
        self.i_vdd = -static - 20e-6 + extra
        q = cap * swing
        self.i_p = pulse(t, LAY.t_rise, -q) + pulse(t, LAY.t_fall, q)
        self.i_n = pulse(t, LAY.t_rise, q) + pulse(t, LAY.t_fall, -q)

    def ramp(self, first, second, half, delay):
        rise, fall = LAY.t_rise + delay, LAY.t_fall + delay
        xs = [0, rise - half, rise + half, fall - half, fall + half, LAY.stop + 1e-9]
        return np.interp(self.t, xs, [first, first, second, second, first, first])

    def index(self, at):
        return int(np.searchsorted(self.t, at))

    def data(self):
        return np.column_stack([self.t, self.a, self.a_n, self.y, self.y_n, self.i_dut, self.i_vdd,
                                self.i_p, self.i_n])

    def measure(self):
        return gate.measure(buf(), CORNER, SPEC, POINT, TH, self.data(), LAY)


def stepped(at, low=0.80, high=1.19):
    """Waves whose Y steps at `at` between two samples of one time, as ngspice prints at a breakpoint."""
    grid = np.arange(0, LAY.stop + STEP, STEP)
    t = np.sort(np.concatenate([grid[grid != at], [at, at]]))
    w = Waves(t=t)
    k = int(np.searchsorted(t, at))
    w.y = np.where(t < at, low, high)
    w.y[k] = low
    w.y[t >= LAY.t_fall - LAY.ramp] = Waves(t=t).y[t >= LAY.t_fall - LAY.ramp]
    return w


class Crossing(unittest.TestCase):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])

    def test_rising(self):
        v = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
        self.assertAlmostEqual(spice.crossing(self.t, v, 0.25, True, 0.0), 1.25)

    def test_falling(self):
        v = np.array([1.0, 1.0, 1.0, 0.0, 0.0])
        self.assertAlmostEqual(spice.crossing(self.t, v, 0.25, False, 0.0), 2.75)

    def test_sense_is_kept(self):
        v = np.array([1.0, 1.0, 1.0, 0.0, 0.0])
        self.assertIsNone(spice.crossing(self.t, v, 0.25, True, 0.0))

    def test_no_crossing(self):
        v = np.array([0.0, 0.1, 0.2, 0.1, 0.0])
        self.assertIsNone(spice.crossing(self.t, v, 0.5, True, 0.0))
        self.assertIsNone(spice.crossing(self.t, v, 0.5, False, 0.0))

    def test_first_interval(self):
        v = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
        self.assertAlmostEqual(spice.crossing(self.t, v, 0.5, True, 0.0), 0.5)
        self.assertAlmostEqual(spice.crossing(self.t, v, 0.5, True, -1.0), 0.5)

    def test_on_a_sample(self):
        v = np.array([0.0, 0.5, 1.0, 1.0, 1.0])
        self.assertEqual(spice.crossing(self.t, v, 0.5, True, 0.0), 1.0)

    def test_earlier_crossing_is_passed(self):
        v = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
        self.assertAlmostEqual(spice.crossing(self.t, v, 0.5, True, 1.5), 2.5)

    def test_after_the_last_sample(self):
        v = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
        self.assertIsNone(spice.crossing(self.t, v, 0.5, True, 5.0))


class Charge(unittest.TestCase):
    t = np.linspace(0.0, 4.0, 9)

    def test_pulse_less_final_current(self):
        i = np.where((self.t >= 1.0) & (self.t <= 2.0), 3.0, 1.0)
        # 2 over one unit and a half step at each edge, by trapezoids
        self.assertAlmostEqual(spice.charge(self.t, i, 0.0, 4.0), 3.0)

    def test_negative(self):
        i = np.where((self.t >= 1.0) & (self.t <= 2.0), -2.0, 0.0)
        self.assertAlmostEqual(spice.charge(self.t, i, 0.0, 4.0), -3.0)

    def test_constant_gives_none(self):
        self.assertEqual(spice.charge(self.t, np.full(9, 5e-3), 0.0, 4.0), 0.0)

    def test_window(self):
        i = np.where(self.t <= 1.0, 4.0, 0.0)
        self.assertAlmostEqual(spice.charge(self.t, i, 2.0, 4.0), 0.0)
        self.assertAlmostEqual(spice.charge(self.t, i, 0.0, 2.0), 5.0)

    def test_window_between_samples(self):
        self.assertEqual(spice.charge(self.t, np.ones(9), 1.1, 1.4), 0.0)


class Measure(unittest.TestCase):
    def refused(self, waves, *fragments):
        with self.assertRaises(CharError) as caught:
            waves.measure()
        text = str(caught.exception)
        self.assertIn(str(POINT), text)
        for fragment in fragments:
            self.assertIn(fragment, text)
        return text

    def test_clean(self):
        found = Waves().measure()
        for key in (("Y", "rise"), ("Y", "fall"), ("Y_N", "rise"), ("Y_N", "fall")):
            self.assertAlmostEqual(found["delay"][key] * 1e12, 20.0, places=6)
            self.assertAlmostEqual(found["slew"][key] * 1e12, 30.0, places=6)
        for pin in ("A", "A_N"):
            for value in found["cap"][pin]:
                self.assertAlmostEqual(value * 1e15, 2.0, places=3)
        self.assertAlmostEqual(found["static"]["low"] * 1e6, 240.0)
        self.assertAlmostEqual(found["static"]["high"] * 1e6, 240.0)
        # 20 fC drawn from 1.2 V, less the two loads' 10 fF charged to half of 1.2 V squared
        for sense in ("rise", "fall"):
            self.assertAlmostEqual(found["energy"][sense] * 1e15, 24.0 - 14.4, places=3)
        self.assertEqual(sorted(found["level"]["Y"]), [0.8, 0.8, 1.19, 1.19])

    def test_nan_at_the_delay_crossing(self):
        w = Waves()
        w.y[np.nonzero(w.y >= 0.995)[0][0]] = np.nan
        self.refused(w, "Y does not cross")

    def test_nan_at_the_settled_sample(self):
        w = Waves()
        w.y[w.index(LAY.t_rise - LAY.ramp)] = np.nan
        self.refused(w, "Y ")

    def test_nan_in_the_input_current(self):
        w = Waves()
        w.i_p[w.index(LAY.t_rise)] = np.nan
        self.refused(w, "capacitance of A ")

    def test_nan_in_the_static_current(self):
        w = Waves()
        w.i_dut[w.index(LAY.t_fall - LAY.ramp)] = np.nan
        self.refused(w, "static power with A high")

    def test_nan_in_the_supply_current(self):
        w = Waves()
        w.i_vdd[w.index(LAY.t_rise)] = np.nan
        self.refused(w)

    def test_negative_delay(self):
        w = Waves()
        w.y = Waves(delay=-10e-12).y
        self.refused(w, "delay of Y rise is -10 ps, not positive")

    def test_zero_delay(self):
        self.refused(stepped(LAY.t_rise), "delay of Y rise is 0 ps, not positive")

    def test_zero_slew(self):
        w = stepped(LAY.t_rise + 20e-12)
        self.refused(w, "slew of Y rise is 0 ps, not positive")

    def test_output_that_does_not_move(self):
        w = Waves()
        w.y_n = np.full(len(w.t), 1.19)
        self.refused(w, "Y_N does not cross the delay and slew points on its fall")

    def test_output_held_on_its_rise(self):
        w = Waves()
        w.y = np.full(len(w.t), 1.19)
        self.refused(w, "Y moves from 1.1900 to 1.1900 V on its rise")

    def test_output_moving_against_its_sense(self):
        w = Waves()
        w.y = Waves().y_n
        self.refused(w, "Y moves from 1.1900 to 0.8000 V on its rise")

    def test_low_level_inside_margin(self):
        self.refused(Waves(low=(0.941, 0.941)), "Y settles at 0.9410 V before the rise of A", "20 mV")

    def test_low_level_outside_margin(self):
        found = Waves(low=(0.939, 0.939)).measure()
        self.assertEqual(min(found["level"]["Y"]), 0.939)

    def test_high_level_inside_margin(self):
        self.refused(Waves(high=(1.159, 1.159)), "Y settles at 1.1590 V after the rise of A", "20 mV")

    def test_high_level_outside_margin(self):
        found = Waves(high=(1.161, 1.161)).measure()
        self.assertEqual(max(found["level"]["Y"]), 1.161)

    def test_margin_on_either_output(self):
        self.refused(Waves(low=(0.941, 0.939)), "Y settles at 0.9410 V")
        self.refused(Waves(low=(0.939, 0.941)), "Y_N settles at 0.9410 V")
        self.refused(Waves(high=(1.159, 1.161)), "Y settles at 1.1590 V")
        self.refused(Waves(high=(1.161, 1.159)), "Y_N settles at 1.1590 V")

    def test_zero_capacitance(self):
        w = Waves()
        w.i_p = np.zeros(len(w.t))
        self.refused(w, "capacitance of A is not positive")
        w = Waves()
        w.i_n = np.zeros(len(w.t))
        self.refused(w, "capacitance of A_N is not positive")

    def test_zero_capacitance_at_one_event(self):
        for at in (LAY.t_rise, LAY.t_fall):
            with self.subTest(at=at):
                w = Waves()
                w.i_p = pulse(w.t, at, 1e-15)
                self.refused(w, "capacitance of A is not positive")

    def test_zero_static_power_in_one_state(self):
        for at, state in ((LAY.t_rise - LAY.ramp, "low"), (LAY.t_fall - LAY.ramp, "high")):
            with self.subTest(state=state):
                w = Waves()
                w.i_dut[w.index(at)] = 0.0
                self.refused(w, f"static power with A {state} is ", "not positive")


FAKE = """#!/bin/sh
case "$FAKE_NGSPICE" in
  stops) echo "Error: unknown subckt: xdut.x5"; exit 1 ;;
  timestep) echo "Error: Transient op failed, timestep too small"; exit 0 ;;
  silent) echo "done"; exit 0 ;;
  nan) printf '0 1\\n1e-12 nan\\n2e-12 1\\n3e-12 1\\n' > wave.txt ;;
  short) printf '0 1\\n1e-12 1\\n' > wave.txt ;;
  columns) printf '0 1 2 3 4 5 6 7\\n1e-12 1 2 3 4 5 6 7\\n2e-12 1 2 3 4 5 6 7\\n' > wave.txt ;;
  clean) printf '0 1\\n1e-12 2\\n2e-12 3\\n' > wave.txt ;;
  *) echo "Error: no mode"; exit 2 ;;
esac
"""


class Run(unittest.TestCase):
    """spice.run against a stand-in ngspice that prints what a failed run prints."""

    def setUp(self):
        self.folder = scratch(self)
        bin_ = self.folder / "bin"
        bin_.mkdir()
        (bin_ / "ngspice").write_text(FAKE)
        (bin_ / "ngspice").chmod(0o755)
        self.path = f"{bin_}{os.pathsep}{os.environ.get('PATH', '')}"

    def run_as(self, mode):
        with mock.patch.dict(os.environ, {"PATH": self.path, "FAKE_NGSPICE": mode}):
            folder = spice.prepare(self.folder / mode, os.environ["PDK_ROOT"])
            return spice.run(folder, "* deck\n.end\n", str(POINT))

    def refused(self, mode, fragment):
        with self.assertRaises(CharError) as caught:
            self.run_as(mode)
        self.assertIn(str(POINT), str(caught.exception))
        self.assertIn(fragment, str(caught.exception))

    def test_stops(self):
        self.refused("stops", "unknown subckt")

    def test_timestep_too_small_with_exit_zero(self):
        self.refused("timestep", "timestep too small")

    def test_no_waves(self):
        self.refused("silent", "wrote no waves")

    def test_nan(self):
        self.refused("nan", "not a number")

    def test_too_few_rows(self):
        self.refused("short", "empty")

    def test_clean(self):
        self.assertEqual(self.run_as("clean").shape, (3, 2))

    def test_spiceinit_has_one_thread(self):
        folder = spice.prepare(self.folder / "init", os.environ["PDK_ROOT"])
        self.assertTrue((folder / ".spiceinit").read_text().rstrip().endswith("set num_threads=1"))

    def test_missing_column(self):
        net = self.folder / "cml_buf.spice"
        net.write_text(".subckt cml_buf\n.ends\n")
        job = (buf(), CORNER, SPEC, POINT, self.folder / "point", net)
        with mock.patch.dict(os.environ, {"PATH": self.path, "FAKE_NGSPICE": "columns"}):
            with self.assertRaises(CharError) as caught:
                gate.characterise(job)
        self.assertIn(f"{POINT}: the waves hold 8 columns, not 9", str(caught.exception))

    def test_missing_netlist(self):
        with self.assertRaises(CharError) as caught:
            spice.netlist("cml_buf", self.folder / "none")
        self.assertIn("cml_buf: no extracted netlist", str(caught.exception))


class Fixed(Executor):
    """Each job's result from a table by slew and load, an error where the table holds one."""

    def __init__(self, results):
        self.results = results

    def map(self, function, jobs):
        return [self.results[job[3].slew_ps, job[3].load_ff] for job in jobs]


class GateGroup(unittest.TestCase):
    def setUp(self):
        self.folder = scratch(self)
        (self.folder / "cml_buf.spice").write_text(".subckt cml_buf\n.ends\n")
        self.clean = Waves().measure()

    def group(self, results):
        return characterise.gate_group(buf(), CORNER, SPEC, self.folder / "work", Fixed(results), self.folder)

    def grid(self):
        return {(s, c): self.clean for s in gate.SLEWS_PS for c in gate.LOADS_FF}

    def test_clean(self):
        lines = self.group(self.grid())
        self.assertIn('    comment : "outputs settle at 0.8000 V low and 1.1900 V high";', lines)

    def test_levels_are_averaged(self):
        for low in ((0.80, 0.78), (0.78, 0.80)):
            with self.subTest(low=low):
                found = Waves(low=low, high=(1.19, 1.17)).measure()
                lines = self.group({k: found for k in self.grid()})
                self.assertIn('    comment : "outputs settle at 0.7900 V low and 1.1800 V high";', lines)

    def test_one_point_fails_first_or_last(self):
        for slew, load in ((10, 1), (150, 20)):
            with self.subTest(slew=slew, load=load):
                results = self.grid()
                point = gate.Point("cml_buf", CORNER.name, slew, load)
                results[slew, load] = CharError(f"{point}: broken")
                with self.assertRaises(CharError) as caught:
                    self.group(results)
                self.assertEqual(str(caught.exception), f"{point}: broken")

    def test_many_points_fail(self):
        results = {k: CharError(f"point {k}") for k in self.grid()}
        with self.assertRaises(CharError) as caught:
            self.group(results)
        self.assertTrue(str(caught.exception).endswith("(and 22 more)"))

    def test_missing_netlist(self):
        with self.assertRaises(CharError):
            characterise.gate_group(buf(), CORNER, SPEC, self.folder / "work", Fixed(self.grid()),
                                    self.folder / "none")


class Area(unittest.TestCase):
    def setUp(self):
        self.folder = scratch(self)
        (self.folder / "lef").mkdir()

    def area(self, text):
        if text is not None:
            (self.folder / "lef" / "cml_buf.lef").write_text(text)
        with mock.patch.object(liberty, "ROOT", self.folder):
            return liberty.area("cml_buf")

    def test_size(self):
        self.assertEqual(self.area("MACRO cml_buf\n  SIZE 8.4 BY 7.44 ;\nEND cml_buf\n"), 62.496)

    def test_missing_lef(self):
        with self.assertRaisesRegex(CharError, "cml_buf: no LEF lef/cml_buf.lef"):
            self.area(None)

    def test_no_size(self):
        with self.assertRaisesRegex(CharError, "has no SIZE line"):
            self.area("MACRO cml_buf\n  CLASS CORE ;\nEND cml_buf\n")

    def test_size_cut_short(self):
        with self.assertRaisesRegex(CharError, "has no SIZE line"):
            self.area("MACRO cml_buf\n  SIZE 8.4 BY ;\nEND cml_buf\n")

    def test_committed_lef(self):
        self.assertGreater(liberty.area("cml_buf"), 0)


SMALL = r"""/* a small library */
library (small) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.025");
    index_2 ("0.001, 0.01");
  }
  cell (inv) {
    area : 1.5;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("1, 2", \
                  "3, 4");
        }
      }
    }
  }
}
"""


class LibParse(unittest.TestCase):
    def garbled(self, old, new, fragment):
        self.assertEqual(SMALL.count(old), 1, old)
        with self.assertRaises(libparse.LibertyError) as caught:
            lib = libparse.parse(SMALL.replace(old, new), "small.lib")
            libparse.table(lib.one("cell", "inv").one("pin", "Y").one("timing").one("cell_rise"), lib)
        self.assertIn(fragment, str(caught.exception))

    def test_clean(self):
        lib = libparse.parse(SMALL)
        self.assertEqual(lib.get("time_unit"), "1ns")
        cell = lib.one("cell", "inv")
        self.assertEqual(cell.get("area"), "1.5")
        i1, i2, rows = libparse.table(cell.one("pin", "Y").one("timing").one("cell_rise"), lib)
        self.assertEqual((i1, i2, rows), ([0.01, 0.025], [0.001, 0.01], [[1, 2], [3, 4]]))

    def test_closing_brace_missing(self):
        self.garbled("  }\n}\n", "  }\n", "ends inside a group")

    def test_closing_brace_extra(self):
        self.garbled("  }\n}\n", "  }\n}\n}\n", "text after the library group")

    def test_semicolon_missing(self):
        self.garbled('time_unit : "1ns";', 'time_unit : "1ns"', "attribute time_unit is not closed by ';'")

    def test_semicolon_missing_after_complex(self):
        self.garbled('index_1 ("0.01, 0.025");', 'index_1 ("0.01, 0.025")', "'index_1 (...)' is followed by")

    def test_text_after_library(self):
        self.garbled("  }\n}\n", "  }\n}\ncell (stray) { }\n", "text after the library group")

    def test_not_a_library(self):
        self.garbled("library (small)", "librar (small)", "does not begin with library (")

    def test_values_too_few(self):
        self.garbled('"3, 4"', '"3"', "3 values for a 2 x 2 table")

    def test_values_too_many(self):
        self.garbled('"3, 4"', '"3, 4, 5"', "5 values for a 2 x 2 table")

    def test_value_not_a_number(self):
        self.garbled('"3, 4"', '"3, x4"', "values")

    def test_two_groups_where_one_is_wanted(self):
        lib = libparse.parse(SMALL.replace("  cell (inv) {", "  cell (inv) {\n  }\n  cell (inv) {"))
        with self.assertRaisesRegex(libparse.LibertyError, "2 cell groups named inv, not one"):
            lib.one("cell", "inv")


def lib_text(corner, scale):
    """A library of cml_buf written by char/liberty.py from a made-up grid, each delay its own number."""
    grid = {}
    for r, slew in enumerate(gate.SLEWS_PS):
        for c, load in enumerate(gate.LOADS_FF):
            delay = scale * (10 + r + c / 10) * 1e-12
            grid[r, c] = {"delay": {(o, e): delay for o in ("Y", "Y_N") for e in ("rise", "fall")},
                          "slew": {(o, e): 2 * delay for o in ("Y", "Y_N") for e in ("rise", "fall")},
                          "energy": {"rise": 1e-14, "fall": 1e-14}}
    lines = liberty.header(corner, "made by the unit tests", "2026-01-01")
    lines += liberty.gate(buf(), SPEC, grid, {"low": 2e-4, "high": 2e-4}, {"A": 6e-15, "A_N": 6e-15},
                          (0.8, 1.19))
    return "\n".join(lines + ["}"]) + "\n"


class Verilog(unittest.TestCase):
    slews = '("0.01, 0.025, 0.05, 0.1, 0.15")'
    loads = '("0.001, 0.0025, 0.005, 0.01, 0.02")'

    def setUp(self):
        self.folder = scratch(self)
        self.typical = lib_text(CORNER, 1.0)
        self.slow = lib_text(config.Corner("slow_1p08V_125C", "ss", 1.08, 125, "wcs", "wcs"), 2.0)
        self.out = self.folder / "verilog"

    def write(self, typical, slow):
        paths = []
        for name, text in (("typical.lib", typical), ("slow.lib", slow)):
            if text is None:
                (self.folder / name).unlink(missing_ok=True)
            else:
                (self.folder / name).write_text(text)
            paths.append(str(self.folder / name))
        err = io.StringIO()
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
            rc = verilog.main(["--typical", paths[0], "--slow", paths[1], "--out", str(self.out)])
        return rc, err.getvalue()

    def refused(self, typical, slow, fragment):
        rc, err = self.write(typical, slow)
        self.assertEqual(rc, 1, err)
        self.assertIn(fragment, err)
        self.assertFalse(self.out.exists(), "a model was written")

    def test_clean(self):
        rc, err = self.write(self.typical, self.slow)
        self.assertEqual(rc, 0, err)
        text = (self.out / "cml_buf.v").read_text()
        self.assertIn("    (A => Y) = (11.3:11.3:22.6, 11.3:11.3:22.6);", text)
        self.assertIn("    (A_N => Y) = (11.3:11.3:22.6, 11.3:11.3:22.6);", text)
        self.assertIn("module cml_buf (A, A_N, Y, Y_N, VBN, VTEST, VDET);", text)

    def test_slew_not_a_grid_point(self):
        for which in ("typical", "slow"):
            with self.subTest(which=which):
                texts = {"typical": self.typical, "slow": self.slow}
                self.assertEqual(texts[which].count(self.slews), 2)
                texts[which] = texts[which].replace(self.slews, '("0.01, 0.03, 0.05, 0.1, 0.15")')
                self.refused(texts["typical"], texts["slow"], "is not a grid point")

    def test_load_not_a_grid_point(self):
        for which in ("typical", "slow"):
            with self.subTest(which=which):
                texts = {"typical": self.typical, "slow": self.slow}
                texts[which] = texts[which].replace(self.loads, '("0.001, 0.0025, 0.005, 0.012, 0.02")')
                self.refused(texts["typical"], texts["slow"], "is not a grid point")

    def test_pins_differ(self):
        for which in ("typical", "slow"):
            with self.subTest(which=which):
                texts = {"typical": self.typical, "slow": self.slow}
                self.assertEqual(texts[which].count("pin (VTEST)"), 1)
                texts[which] = texts[which].replace("pin (VTEST)", "pin (VPROBE)")
                self.refused(texts["typical"], texts["slow"], "the pins differ between the corners")

    def test_cells_differ(self):
        self.refused(self.typical, self.slow.replace("cell (cml_buf)", "cell (cml_other)"),
                     "the two corners hold different cells")

    def test_missing_file(self):
        self.refused(None, self.slow, "typical.lib")
        self.refused(self.typical, None, "slow.lib")

    def test_garbled(self):
        self.refused(self.typical, self.slow[:-3], "ends inside a group")

    def test_value_not_a_number(self):
        self.refused(self.typical.replace('"0.011, ', '"0.011x, ', 1), self.slow, "values")


class Config(unittest.TestCase):
    def test_levels(self):
        self.assertAlmostEqual(CORNER.volts("vdd - 0.42"), 0.78)
        self.assertAlmostEqual(CORNER.volts("vdd-0.05"), 1.15)
        self.assertEqual(CORNER.volts("vdd"), 1.2)
        self.assertEqual(CORNER.volts("0.9"), 0.9)
        self.assertEqual(CORNER.volts(0), 0.0)

    def test_level_not_a_number(self):
        for text in ("vdd + 0.1", "half", "vdd - x", "0.9 V", "", "vdd - 1.2.3", "vdd - ."):
            with self.subTest(level=text):
                with self.assertRaisesRegex(CharError, "is neither a number nor vdd - a number"):
                    CORNER.volts(text)

    def test_corners(self):
        cfg, corners = config.load()
        self.assertEqual(sorted(corners), ["slow_1p08V_125C", "typ_1p20V_25C"])
        slow = corners["slow_1p08V_125C"]
        self.assertEqual((slow.process, slow.vdd, slow.temp, slow.res, slow.cap), ("ss", 1.08, 125, "wcs", "wcs"))
        self.assertIn(".lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs",
                      slow.header("KIT"))

    def test_missing_configuration(self):
        with self.assertRaisesRegex(CharError, "no such configuration"):
            config.load("build/char-units/nokit.toml")

    def test_unknown_corner(self):
        folder = scratch(self)
        err = io.StringIO()
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
            rc = characterise.main(["--corner", "nokit_1p20V_25C", "--out", str(folder / "lib"),
                                    "--work", str(folder / "runs")])
        self.assertEqual(rc, 1)
        self.assertIn("no corner nokit_1p20V_25C", err.getvalue())
        self.assertFalse((folder / "lib").exists())

    def schematic(self, text):
        folder = scratch(self)
        if text is not None:
            (folder / "cml_buf.cdl").write_text(text)
        pattern = (folder / "{cell}.cdl").relative_to(ROOT).as_posix()
        return config.cell({"library": {"schematic": pattern}}, "cml_buf")

    def test_schematic(self):
        cell = self.schematic(".SUBCKT cml_buf A Y VDD\n*.PININFO A:I Y:O VDD:B\n.ENDS\n")
        self.assertEqual(cell.ports, ["A", "Y", "VDD"])
        self.assertEqual(cell.directions["A"], "input")

    def test_schematic_missing(self):
        with self.assertRaisesRegex(CharError, "cml_buf: no schematic"):
            self.schematic(None)

    def test_no_subckt_line(self):
        with self.assertRaisesRegex(CharError, r"has no \.SUBCKT cml_buf line"):
            self.schematic("* cml_buf\nMN_A Y A VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n")

    def test_subckt_of_another_cell(self):
        with self.assertRaisesRegex(CharError, r"has no \.SUBCKT cml_buf line"):
            self.schematic(".SUBCKT cml_bufx A Y\n*.PININFO A:I Y:O\n.ENDS\n")

    def test_pininfo_garbled(self):
        with self.assertRaisesRegex(CharError, "PININFO item 'Y:Q'"):
            self.schematic(".SUBCKT cml_buf A Y\n*.PININFO A:I Y:Q\n.ENDS\n")

    def test_pininfo_other_pins(self):
        with self.assertRaisesRegex(CharError, "PININFO names"):
            self.schematic(".SUBCKT cml_buf A Y\n*.PININFO A:I\n.ENDS\n")


if __name__ == "__main__":
    unittest.main()
