# ----------------------------------------------------------------------------
# test_held.py  droop and idle error of held samples
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

from clipline import LSB_V, RecordError, benchpost, held

CASES = pathlib.Path(__file__).parent / "cases"
BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
HEADER = ["volts", "first", "last", "residue"]

# tests/cases/droop.txt: the droop bench at ff_hot with the drawn
# single-device switch, worst at -1.0 V
DROOP_CASE_LSB = ((-0.0231023 + 0.998671) - (-0.0184055 + 0.996651)) / -LSB_V
DROOP_CASE_AFTER_LSB = (1.00109 - 0.998671) / LSB_V


def row(volts, first, change_lsb, residue=0.001):
    return [volts, first, first + change_lsb * LSB_V, residue]


def test_droop_of_two_lsb():
    worst, volts = held.worst_change([row(-0.89, -0.88, -2.0), row(0.3, 0.29, 0.1)])
    assert worst == pytest.approx(2.0, abs=1e-9)
    assert volts == -0.89


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_changes_in_either_order(order):
    rows = [row(-0.89, -0.88, -0.7), row(0.0, 0.0, 0.2), row(0.89, 0.88, +1.3)][::order]
    worst, volts = held.worst_change(rows)
    assert worst == pytest.approx(1.3, abs=1e-9)
    assert volts == 0.89


def test_rise_and_fall_count_alike():
    rising, _ = held.worst_change([row(0.5, 0.49, +0.6)])
    falling, _ = held.worst_change([row(0.5, 0.49, -0.6)])
    assert rising == pytest.approx(falling)
    assert rising == pytest.approx(0.6, abs=1e-9)


def test_unconverged_plates_fail():
    with pytest.raises(RecordError):
        held.worst_change([row(0.3, 0.29, 0.1), row(0.03, 0.03, 0.1, residue=-0.0157)])


def test_residue_of_shrunk_steps_passes_at_full_scale():
    worst, _ = held.worst_change([row(-0.89, -0.888, 0.1, residue=-0.0149), row(0.3, 0.299, 0.2, residue=0.0065)])
    assert worst == pytest.approx(0.2, abs=1e-9)


# ----------------------------------------------------------------------------
# Droop against the reference run
# ----------------------------------------------------------------------------
def droop_row(volts, first, droop_lsb, last=0.001, after_lsb=0.0):
    """A conversion that drooped by droop_lsb against its reference, whose first reading sits 2 mV off."""
    reference_first = first + 0.002
    return [volts, first, last, reference_first, last - droop_lsb * LSB_V + (reference_first - first), first + after_lsb * LSB_V]


def test_droop_is_the_change_less_the_reference_change():
    rows = [droop_row(-1.0, -0.9987, -1.5), droop_row(0.3, 0.2999, 0.2)]
    worst, volts, _ = held.droop(rows)
    assert worst == pytest.approx(1.5, abs=1e-9)
    assert volts == -1.0


def test_droop_of_a_real_pair_of_runs():
    # -1.0 V at ff_hot, drawn single-device switch: 2.68 mV
    row = [-1.0, -0.998671, -0.0231023, -0.996651, -0.0184055, -1.00109]
    worst, _, after = held.droop([row])
    assert worst == pytest.approx(0.0026768 / LSB_V, abs=1e-4)
    assert after == pytest.approx(0.002419 / LSB_V, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_droop_of_unequal_inputs_in_either_order(order):
    rows = [droop_row(-0.89, -0.88, -0.7), droop_row(0.03, 0.03, 0.2), droop_row(0.89, 0.88, 1.3)][::order]
    worst, volts, _ = held.droop(rows)
    assert worst == pytest.approx(1.3, abs=1e-9)
    assert volts == 0.89


def test_reading_after_the_return_is_a_figure_of_its_own():
    rows = [droop_row(-1.0, -0.9987, 0.1, after_lsb=0.6), droop_row(0.6, 0.5996, -0.3, after_lsb=-0.2)]
    worst, _, after = held.droop(rows)
    assert worst == pytest.approx(0.3, abs=1e-9)
    assert after == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("run", ["conversion", "reference"])
def test_unconverged_conversion_or_reference_fails(run):
    row = droop_row(0.03, 0.03, 0.1)
    if run == "conversion":
        row[2] = 0.0157
    else:
        row[4] = -0.0157
    with pytest.raises(RecordError, match=run):
        held.droop([droop_row(0.3, 0.29, 0.1), row])


def test_droop_record_of_the_bench_reads_back():
    rows = held.read_readings(CASES / "droop.txt", held.DROOP_HEADER, 9)
    worst, volts, after = held.droop(rows)
    assert worst == pytest.approx(DROOP_CASE_LSB, abs=1e-4)
    assert volts == -1.0
    assert after == pytest.approx(DROOP_CASE_AFTER_LSB, abs=1e-4)


@pytest.mark.parametrize("lines", [
    ["volts first last residue", "0.3 0.29 0.29 0.001"],
    ["volts first last reference_first reference_last after", "0.3 0.29 0.001 0.29 0.001"],
    ["volts first last reference_first reference_last after", "0.3 0.29 0.001 0.29 nan 0.29"],
    ["volts first last reference_first reference_last after", "0.3 0.29 0.001 x 0.001 0.29"],
    ["volts first last reference_last reference_first after", "0.3 0.29 0.001 0.29 0.001 0.29"],
    ["0.3 0.29 0.001 0.29 0.001 0.29"],
    [],
])
def test_garbled_droop_record_fails(tmp_path, lines):
    write(tmp_path / "droop.txt", lines)
    with pytest.raises(RecordError):
        held.read_readings(tmp_path / "droop.txt", held.DROOP_HEADER, 1)


def test_droop_record_short_of_an_input_fails(tmp_path, monkeypatch):
    lines = (CASES / "droop.txt").read_text().splitlines()
    write(tmp_path / "droop.txt", lines[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["droop"]) == 1


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("lines", [
    ["volts first last residue", "0.3 0.29 0.29"],
    ["volts first last residue", "0.3 0.29 nan 0.001"],
    ["volts first last residue", "0.3 0.29 x 0.001"],
    ["volts first last", "0.3 0.29 0.29"],
    ["0.3 0.29 0.29 0.001"],
    [],
])
def test_garbled_record_fails(tmp_path, lines):
    write(tmp_path / "readings.txt", lines)
    with pytest.raises(RecordError):
        held.read_readings(tmp_path / "readings.txt", HEADER, 1)


def test_missing_input_or_file_fails(tmp_path):
    write(tmp_path / "readings.txt", ["volts first last residue", "0.3 0.29 0.29 0.001"])
    with pytest.raises(RecordError):
        held.read_readings(tmp_path / "readings.txt", HEADER, 2)
    with pytest.raises(RecordError):
        held.read_readings(tmp_path / "absent.txt", HEADER, 1)


@pytest.mark.parametrize("bench, record, figure, expected", [
    ("droop", "droop.txt", "droop_lsb", DROOP_CASE_LSB),
    ("droop", "droop.txt", "after_return_lsb", DROOP_CASE_AFTER_LSB),
    ("idle", "idle.txt", "idle_error_lsb", (0.883880 - 0.883490) / LSB_V),
])
def test_posts_print_their_figure(tmp_path, monkeypatch, capsys, bench, record, figure, expected):
    (tmp_path / record).write_text((CASES / record).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main([bench]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed[figure]) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("bench", ["droop", "idle"])
def test_posts_fail_without_their_record(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main([bench]) == 1


# ----------------------------------------------------------------------------
# The model's held samples
# ----------------------------------------------------------------------------
def test_model_held_values_read_back(tmp_path):
    write(tmp_path / "held.txt", ["-0.898500000", "0.300100000"])
    assert held.read_values(tmp_path / "held.txt", 2) == [-0.8985, 0.3001]


@pytest.mark.parametrize("text", ["0.1\n", "0.1\n0.2\n0.3\n", "0.1\nnan\n", "0.1\nx\n", "0.1\n0.2"])
def test_short_long_or_garbled_model_held_values_fail(tmp_path, text):
    (tmp_path / "held.txt").write_text(text)
    with pytest.raises(RecordError):
        held.read_values(tmp_path / "held.txt", 2)


def test_missing_model_held_values_fail(tmp_path):
    with pytest.raises(RecordError):
        held.read_values(tmp_path / "absent.txt", 2)


# ----------------------------------------------------------------------------
# Generated held-transfer decks
# ----------------------------------------------------------------------------
def load_chain():
    spec = importlib.util.spec_from_file_location("held_chain", BENCHES / "held_chain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["model_held", "linearity_held"])
def test_generated_decks_match_their_script(name):
    chain = load_chain()
    assert (BENCHES / f"{name}.sp").read_text() == chain.deck(name, **chain.DECKS[name])


def test_chain_reads_every_input_once():
    chain = load_chain()
    text = chain.deck("model_held", **chain.DECKS["model_held"])
    assert text.count("meas tran first") == 7
    assert text.count("meas tran residue") == 7
    assert text.count("meas tran reference_moved") == 4
    text = chain.deck("linearity_held", **chain.DECKS["linearity_held"])
    assert text.count("meas tran first") == 2
    assert text.count("meas tran reference_moved") == 0
    assert text.count("meas tran settled") == 2


def test_negative_input_takes_its_mirrored_reference():
    chain = load_chain()
    text = chain.deck("model_held", **chain.DECKS["model_held"])
    assert "let last = residue + (reference_moved_3 - reference_first_3)" in text
    assert "let last = residue - (reference_moved_3 - reference_first_3)" in text


def test_input_of_zero_has_no_mirror():
    chain = load_chain()
    with pytest.raises(SystemExit):
        chain.deck("held", "held  title", "about", [0.0, 0.6], False, False)
