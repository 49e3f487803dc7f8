# ----------------------------------------------------------------------------
# test_logic.py  logic bench counts and the Icarus runs
# ----------------------------------------------------------------------------
import pytest

from clipline import RecordError, logic

BENCH_LOG = """FAIL 1598.2 ns: code 510 for -0.000488 V, expected 511
FAIL 2098.2 ns: ready 1, expected 0 (cycle 0)
FAIL 2133.9 ns: sample 0, expected 1 (cycle 1, 26 edges since release)
57 codes converted
12892 checks, 3 failures
logic_bench.sv:56: $finish called at 35446145 (1ps)
"""

RESET_LOG = """unknown ready[0] = x after the rising edge at 161.7 ns
unknown ready[0] = x after the falling edge at 179.6 ns
unknown outputs: 2
reset_test.sv:80: $finish called at 3734113 (1ps)
"""


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def test_known_logs():
    assert logic.figures(BENCH_LOG, RESET_LOG) == {"failures": 3, "checks": 12892, "unknown_outputs": 2}


def test_clean_logs():
    bench = "12892 checks, 0 failures\n"
    assert logic.bench_counts(bench) == {"failures": 0, "checks": 12892}
    assert logic.unknown_outputs("unknown outputs: 0\n") == 0


@pytest.mark.parametrize("log", [
    "FAIL 10.0 ns: ready 1, expected 0\n",
    "MODEL ERROR cannot open nominal_parameters.txt\n",
    "",
])
def test_bench_without_closing_line_fails(log):
    with pytest.raises(RecordError):
        logic.bench_counts(log)


def test_reset_test_without_closing_line_fails():
    with pytest.raises(RecordError):
        logic.unknown_outputs("unknown ready[0] = x after the rising edge at 161.7 ns\n")


@pytest.mark.parametrize("line", [
    "12892 checks, x failures",
    "12892 checks, -1 failures",
    "12892 checks, 0 failures, 3 more",
    "1.2e4 checks, 0 failures",
    "0 checks, 0 failures",
    "10 checks, 11 failures",
])
def test_garbled_bench_line_fails(line):
    with pytest.raises(RecordError):
        logic.bench_counts("FAIL 1.0 ns: a\n" * 11 + line + "\n")


@pytest.mark.parametrize("line", ["unknown outputs: ", "unknown outputs: 1x", "unknown outputs: -3", "unknown outputs: 2 of 9"])
def test_garbled_reset_line_fails(line):
    with pytest.raises(RecordError):
        logic.unknown_outputs(line + "\n")


def test_fail_lines_must_match_the_count():
    with pytest.raises(RecordError):
        logic.bench_counts(BENCH_LOG.replace("3 failures", "2 failures"))


def test_two_closing_lines_fail():
    with pytest.raises(RecordError):
        logic.bench_counts("100 checks, 0 failures\n100 checks, 0 failures\n")


# ----------------------------------------------------------------------------
# The project's logic in Icarus
# ----------------------------------------------------------------------------
def test_project_logic_passes(bench_script, tmp_path):
    logs = bench_script("logic").simulate(tmp_path)
    found = logic.figures(logs["logic_bench"], logs["reset_test"])
    assert found["failures"] == 0, logs["logic_bench"]
    assert found["checks"] >= 10000
    assert found["unknown_outputs"] == 0, logs["reset_test"]
