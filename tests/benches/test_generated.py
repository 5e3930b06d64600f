"""The sharing bench's deck is its generator's output (benches/sharing_deck.py), byte for byte."""
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class Generated(unittest.TestCase):
    def test_sharing_deck(self):
        out = subprocess.run([sys.executable, str(ROOT / "benches" / "sharing_deck.py")],
                             capture_output=True, text=True, check=True).stdout
        self.assertEqual(out, (ROOT / "benches" / "sharing.sp").read_text())


if __name__ == "__main__":
    unittest.main()
