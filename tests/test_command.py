# ----------------------------------------------------------------------------
# test_command.py  log reading of the command benches
# ----------------------------------------------------------------------------
import pytest

from clipline import command

CLEAN = "Circuit: power\nNote: Transient op started\nNo. of Data Rows : 812\n"


def test_clean_log_passes():
    assert command.log_failure(CLEAN, 0) is None


def test_exit_status_fails():
    assert "exited with 1" in command.log_failure(CLEAN, 1)


@pytest.mark.parametrize("line", ["Error: no such vector v(q)", "doAnalyses: TRAN:  Timestep too small", "Unable to open file"])
def test_error_line_fails(line):
    failure = command.log_failure(CLEAN + line + "\n", 0)
    assert failure is not None and failure[:-1].endswith(line[-12:])


def test_transient_op_fails_where_asked():
    assert command.log_failure(CLEAN, 0, command.ERROR + command.TRANSIENT_OP) is not None


def test_parameter_listing_is_no_error():
    assert command.log_failure(CLEAN + "  error = 0\n", 0) is None


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(command.BenchError):
        command.environment("SIGNOFF_DIR")


def test_report_prints_figures(capsys):
    assert command.report("demo", lambda: {"delay_ns": 1.25}, ".4f") == 0
    assert capsys.readouterr().out == "delay_ns = 1.2500\n"


def test_report_fails_on_bench_error(capsys):
    def measure():
        raise command.BenchError("ngspice exited with 1")
    assert command.report("demo", measure, ".4f") == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "demo bench: ngspice exited with 1" in printed.err
