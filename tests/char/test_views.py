import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS = sorted((ROOT / "verilog").glob("*.v"))


def tool(name):
    path = shutil.which(name)
    if not path:
        raise AssertionError(f"{name} is not on PATH; the models must be read by it")
    return path


class Readers(unittest.TestCase):
    def test_models_exist(self):
        self.assertTrue(MODELS, "verilog/ holds no model")

    def test_yosys_reads_every_model(self):
        script = "; ".join([f"read_verilog {m}" for m in MODELS] + ["hierarchy", "proc"])
        p = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        self.assertNotIn("ERROR", p.stdout + p.stderr)

    def test_icarus_compiles_every_model(self):
        with tempfile.TemporaryDirectory() as work:
            p = subprocess.run([tool("iverilog"), "-o", f"{work}/models", *map(str, MODELS)],
                               capture_output=True, text=True)
        said = [line for line in (p.stdout + p.stderr).splitlines() if "Choosing typ expression" not in line]
        self.assertEqual(p.returncode, 0, "\n".join(said))
        self.assertEqual(said, [])

    def test_icarus_fails_on_a_garbled_model(self):
        with tempfile.TemporaryDirectory() as work:
            bad = Path(work) / "bad.v"
            bad.write_text(MODELS[0].read_text().replace("endmodule", ""))
            p = subprocess.run([tool("iverilog"), "-o", f"{work}/models", str(bad)], capture_output=True, text=True)
        self.assertNotEqual(p.returncode, 0)

    def test_latch_holds_and_follows(self):
        bench = """
module bench;
  reg d, ck;
  wire q, qn;
  cml_latch dut (.D(d), .D_N(~d), .CK(ck), .CK_N(~ck), .Q(q), .Q_N(qn), .VBN(), .VTEST(), .VDET());
  initial begin
    ck = 1; d = 0; #200;
    if (q !== 1'b0 || qn !== 1'b1) $display("FAIL transparent 0");
    d = 1; #200;
    if (q !== 1'b1) $display("FAIL transparent 1");
    ck = 0; #200; d = 0; #200;
    if (q !== 1'b1) $display("FAIL hold");
    $display("DONE");
    $finish;
  end
endmodule
"""
        latch = ROOT / "verilog" / "cml_latch.v"
        with tempfile.TemporaryDirectory() as work:
            (Path(work) / "bench.v").write_text(bench)
            p = subprocess.run([tool("iverilog"), "-o", f"{work}/sim", f"{work}/bench.v", str(latch)],
                               capture_output=True, text=True)
            self.assertEqual(p.returncode, 0, p.stderr)
            run = subprocess.run([tool("vvp"), f"{work}/sim"], capture_output=True, text=True)
        self.assertIn("DONE", run.stdout)
        self.assertNotIn("FAIL", run.stdout)

    def test_buffer_gives_x_on_an_illegal_pair(self):
        bench = """
module bench;
  reg a, an;
  wire y, yn;
  cml_buf dut (.A(a), .A_N(an), .Y(y), .Y_N(yn), .VBN(), .VTEST(), .VDET());
  initial begin
    a = 1; an = 0; #100;
    if (y !== 1'b1 || yn !== 1'b0) $display("FAIL legal");
    an = 1; #100;
    if (y !== 1'bx || yn !== 1'bx) $display("FAIL illegal %b %b", y, yn);
    $display("DONE");
    $finish;
  end
endmodule
"""
        with tempfile.TemporaryDirectory() as work:
            (Path(work) / "bench.v").write_text(bench)
            p = subprocess.run([tool("iverilog"), "-o", f"{work}/sim", f"{work}/bench.v",
                                str(ROOT / "verilog" / "cml_buf.v")], capture_output=True, text=True)
            self.assertEqual(p.returncode, 0, p.stderr)
            run = subprocess.run([tool("vvp"), f"{work}/sim"], capture_output=True, text=True)
        self.assertIn("DONE", run.stdout)
        self.assertNotIn("FAIL", run.stdout)
