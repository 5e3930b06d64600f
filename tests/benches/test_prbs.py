"""The stream generator's own tests (benches/prbs.py): a PRBS-7 repeats after 127 bits with 64 ones,
its two sources are complements, and a bad count or rate is refused."""
import subprocess
import sys
import unittest
from pathlib import Path

from benches import prbs

ROOT = Path(__file__).resolve().parents[2]


class Prbs(unittest.TestCase):
    def test_period_127_with_64_ones(self):
        seq = list(prbs.bits(254))
        self.assertEqual(seq[:127], seq[127:])
        self.assertEqual(sum(seq[:127]), 64)
        self.assertNotEqual(seq[:63], seq[63:126])

    def test_the_two_sources_are_complements(self):
        out = subprocess.run([sys.executable, str(ROOT / "benches" / "prbs.py"), "127", "2"],
                             capture_output=True, text=True, check=True).stdout
        a, b = out.split("VDATA_N")
        self.assertEqual(a.count("{vdd}"), b.count("{vdd-0.42}"))
        self.assertEqual(a.count("{vdd-0.42}"), b.count("{vdd}"))

    def test_the_committed_stream_is_the_generators(self):
        out = subprocess.run([sys.executable, str(ROOT / "benches" / "prbs.py"), "127", "2"],
                             capture_output=True, text=True, check=True).stdout
        self.assertEqual(out, (ROOT / "benches" / "prbs7_127.inc").read_text())

    def test_bad_counts_and_rates_are_refused(self):
        for args in (["0", "2"], ["1001", "2"], ["32", "0"], ["32"], ["x", "2"]):
            with self.subTest(args=args):
                p = subprocess.run([sys.executable, str(ROOT / "benches" / "prbs.py"), *args],
                                   capture_output=True, text=True)
                self.assertNotEqual(p.returncode, 0)


if __name__ == "__main__":
    unittest.main()
