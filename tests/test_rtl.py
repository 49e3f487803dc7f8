# ----------------------------------------------------------------------------
# test_rtl.py  the logic's sequence test in Icarus
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["tests/rtl/sar_logic_tb.sv", "rtl/sar_logic.sv", "rtl/clock_gate.sv"]


def test_sequence_against_ideal_model(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", image, *SOURCES], cwd=ROOT, check=True)
    done = subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    counts = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert counts, done.stdout
    passed, failed = map(int, counts[-1])
    assert failed == 0, done.stdout
    assert passed >= 15
