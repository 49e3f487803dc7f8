# ----------------------------------------------------------------------------
# test_model.py  the real-number model and its parameter file
# ----------------------------------------------------------------------------
# tests/cases/model_runs holds the figure lines and held transfer of the
# model bench's block runs at tt on the extracted array, and the short held
# transfer of the linearity bench's first seed at tt.
import pathlib
import shutil

import pytest

from clipline import LSB_V, RecordError, modelrun
from clipline.command import BenchError
from model import parameters

RUNS = pathlib.Path(__file__).parent / "cases" / "model_runs"


def convert(tmp_path, values, volts, command=None):
    path = tmp_path / "parameters.txt"
    parameters.write(path, values, "a test")
    (tmp_path / "levels.txt").write_text("".join(f"{level:.9f}\n" for level in volts))
    command = command or modelrun.icarus(tmp_path)
    return modelrun.convert(tmp_path, command, path, "levels", "levels", {"levels": tmp_path / "levels.txt"})


def ideal(volts):
    return min(1023, max(0, int(volts // LSB_V) + 512))


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------
def test_nominal_model_converts_ideal_codes(tmp_path):
    volts = [-1.2, -0.9, (-300.25) * LSB_V, -0.25 * LSB_V, 0.25 * LSB_V, 255.75 * LSB_V, 256.25 * LSB_V, 0.9, 1.2]
    assert convert(tmp_path, parameters.nominal(), volts) == [ideal(level) for level in volts]


def test_offset_shifts_codes_down(tmp_path):
    values = parameters.nominal() | {"offset_v": 5 * LSB_V}
    assert convert(tmp_path, values, [0.25 * LSB_V, 100.25 * LSB_V]) == [507, 607]


def test_held_transfer_scales_the_input(tmp_path):
    values = parameters.nominal()
    for i in range(parameters.NOMINAL_HELD_POINTS):
        values[f"held_first_{i}_v"] = 0.5 * values[f"held_input_{i}_v"]
        values[f"held_last_{i}_v"] = 0.5 * values[f"held_input_{i}_v"]
    assert convert(tmp_path, values, [0.5 + 0.5 * LSB_V]) == [ideal(0.25 + 0.25 * LSB_V)]


def test_three_held_points_scale_the_input(tmp_path):
    values = parameters.nominal() | {"held_points": 3}
    for i, volts in enumerate([-1.0, 0.0, 1.0]):
        values |= {f"held_input_{i}_v": volts, f"held_first_{i}_v": 0.5 * volts, f"held_last_{i}_v": 0.5 * volts}
    assert convert(tmp_path, values, [0.5 + 0.5 * LSB_V, -0.3]) == [ideal(0.25 + 0.25 * LSB_V), ideal(-0.15)]


def test_model_prints_its_held_samples(tmp_path):
    values = parameters.nominal()
    for i in range(parameters.NOMINAL_HELD_POINTS):
        values[f"held_first_{i}_v"] = 0.9 * values[f"held_input_{i}_v"]
    path = tmp_path / "parameters.txt"
    parameters.write(path, values, "a test")
    (tmp_path / "levels.txt").write_text("0.5\n-0.25\n")
    settings = {"levels": tmp_path / "levels.txt", "held": tmp_path / "held.txt"}
    modelrun.convert(tmp_path, modelrun.icarus(tmp_path), path, "levels", "levels", settings)
    assert [float(line) for line in (tmp_path / "held.txt").read_text().split()] == pytest.approx([0.45, -0.225])


def test_model_prints_its_comparator_inputs(tmp_path):
    # 0.3 V on the nominal converter: 0.3, then -0.2 after pair 8 moved down,
    # then +0.05 after pair 7 moved up
    path = tmp_path / "parameters.txt"
    parameters.write(path, parameters.nominal(), "a test")
    (tmp_path / "levels.txt").write_text("0.3\n")
    settings = {"levels": tmp_path / "levels.txt", "residues": tmp_path / "residues.txt"}
    modelrun.convert(tmp_path, modelrun.icarus(tmp_path), path, "levels", "levels", settings)
    residues = [float(line) for line in (tmp_path / "residues.txt").read_text().split()]
    assert len(residues) == 10
    assert residues[:3] == pytest.approx([0.3, -0.2, 0.05], abs=1e-9)
    assert all(abs(value) <= LSB_V for value in residues[-1:])


def residues(tmp_path, values, volts):
    path = tmp_path / "parameters.txt"
    parameters.write(path, values, "a test")
    (tmp_path / "levels.txt").write_text("".join(f"{level:.9f}\n" for level in volts))
    settings = {"levels": tmp_path / "levels.txt", "residues": tmp_path / "residues.txt"}
    modelrun.convert(tmp_path, modelrun.icarus(tmp_path), path, "levels", "levels", settings)
    return [float(line) for line in (tmp_path / "residues.txt").read_text().split()]


def test_coupled_plates_shorten_the_differential_step(tmp_path):
    # 1024 fF between the plates of 3072 fF: pair 8 moves 1536 / 4096 V, not 0.5 V
    found = residues(tmp_path, parameters.nominal() | {"cap_coupling_ff": 1024.0}, [0.3])
    assert found[:2] == pytest.approx([0.3, 0.3 - 0.375], abs=1e-9)


def test_next_level_reaches_the_held_plates_after_the_fourth_comparison(tmp_path):
    still = residues(tmp_path, parameters.nominal(), [0.3, 0.5])
    fed = residues(tmp_path, parameters.nominal() | {"feedthrough": 0.001}, [0.3, 0.5])
    assert len(still) == len(fed) == 20
    assert fed[:4] == pytest.approx(still[:4], abs=1e-12)
    assert [ours - theirs for ours, theirs in zip(fed[6:10], still[6:10])] == pytest.approx([0.0002] * 4, abs=1e-9)


def test_droop_lowers_a_positive_sample(tmp_path):
    values = parameters.nominal()
    for i in range(parameters.NOMINAL_HELD_POINTS):
        values[f"held_last_{i}_v"] = values[f"held_first_{i}_v"] - 40 * LSB_V
    code = convert(tmp_path, values, [200.5 * LSB_V])[0]
    assert 712 - 30 < code < 712


def test_unsettled_pair_8_leaves_its_step_short(tmp_path):
    # Just below +0.5 V pair 8 moves down first; a share of that step still
    # to come at the next comparison makes the residue read high.
    values = parameters.nominal() | {"rail_first_b8": 0.05, "rail_second_b8": 0.01}
    code = convert(tmp_path, values, [0.5 - 0.25 * LSB_V])[0]
    assert code > ideal(0.5 - 0.25 * LSB_V)
    assert convert(tmp_path, parameters.nominal(), [0.5 - 0.25 * LSB_V]) == [767]


def test_icarus_and_verilator_agree(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters.write(path, parameters.nominal() | {"noise_v": 0.3e-3}, "a test")
    settings = {"samples": 64, "cycles": 31, "amplitude": 0.9}
    first = modelrun.convert(tmp_path, modelrun.icarus(tmp_path), path, "icarus", "tone", settings, noise_seed=3)
    second = modelrun.convert(tmp_path, modelrun.verilated(), path, "verilator", "tone", settings, noise_seed=3)
    assert len(first) == 64 and first == second


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameters_from_block_runs(tmp_path):
    values = parameters.from_runs(RUNS, 1.0)
    assert values["cap_p_b8_ff"] == pytest.approx(1743.24)
    assert values["cap_n_top_ff"] == pytest.approx(3550.66)
    assert values["cap_coupling_ff"] == pytest.approx(1.18284)
    assert values["vref_v"] == pytest.approx(0.9997442)
    assert values["noise_v"] == pytest.approx(274.738e-6, rel=1e-5)
    assert values["held_points"] == 7
    assert values["held_input_0_v"] == -1.0
    assert values["held_input_1_v"] == -0.8913
    assert values["held_input_6_v"] == 1.0
    assert 0.998 < values["held_first_6_v"] < 1.0
    assert -1.0 < values["held_first_0_v"] < -0.998
    assert parameters.from_runs(RUNS, 1.0, noise=False)["noise_v"] == 0.0
    code = convert(tmp_path, values | {"noise_v": 0.0}, [0.25 * LSB_V])[0]
    assert abs(code - 512) <= 1


def test_linearity_values_keep_an_ideal_comparator_and_mirror_the_front_end():
    values = parameters.linearity_values(RUNS, 1.0, 2)
    assert values["cap_p_b8_ff"] == pytest.approx(1743.24)
    assert values["rail_first_b8"] == parameters.from_runs(RUNS, 1.0)["rail_first_b8"] != 0.0
    assert values["offset_v"] == values["noise_v"] == 0.0
    assert values["held_points"] == 5
    assert [values[f"held_input_{i}_v"] for i in range(5)] == [-1.0, -0.6, 0.0, 0.6, 1.0]
    assert values["held_first_0_v"] == -values["held_first_4_v"]
    assert values["held_last_1_v"] == -values["held_last_3_v"]
    assert values["held_first_2_v"] == 0.0
    assert values["droop_span_ns"] == pytest.approx(9 * 35.714)


def test_mirror_of_a_known_transfer():
    points = {"held_points": 2, "held_input_0_v": 0.5, "held_first_0_v": 0.49, "held_last_0_v": 0.48,
              "held_input_1_v": 1.0, "held_first_1_v": 0.99, "held_last_1_v": 0.97}
    values = parameters.mirrored(points)
    rows = [(values[f"held_input_{i}_v"], values[f"held_first_{i}_v"], values[f"held_last_{i}_v"]) for i in range(5)]
    assert rows == [(-1.0, -0.99, -0.97), (-0.5, -0.49, -0.48), (0.0, 0.0, 0.0), (0.5, 0.49, 0.48), (1.0, 0.99, 0.97)]
    with pytest.raises(parameters.ParameterError):
        parameters.mirrored(points | {"held_input_0_v": -0.5})


@pytest.mark.parametrize("count", [1, 10, None])
def test_held_point_count_out_of_range_is_refused(count):
    values = parameters.nominal() | {"held_points": count}
    with pytest.raises(parameters.ParameterError):
        parameters.write("/dev/null", values, "a test")


def test_missing_run_fails(tmp_path):
    for name in ["model_array.log", "comparator.log", "model_offset.log", "model_held.txt"]:
        shutil.copy(RUNS / name, tmp_path / name)
    with pytest.raises(parameters.ParameterError, match="model_settling.log"):
        parameters.from_runs(tmp_path, 1.0)


def test_coupling_and_reference_outside_their_range_are_refused(model_runs):
    array = (model_runs / "model_array.log").read_text()
    (model_runs / "model_array.log").write_text(array.replace("cap_coupling = 1.18284", "cap_coupling = -1.18284"))
    with pytest.raises(parameters.ParameterError, match="couple"):
        parameters.from_runs(model_runs, 1.0)
    (model_runs / "model_array.log").write_text(array.replace("cap_coupling = 1.18284\n", ""))
    with pytest.raises(parameters.ParameterError, match="cap_coupling"):
        parameters.from_runs(model_runs, 1.0)
    (model_runs / "model_array.log").write_text(array)
    with pytest.raises(parameters.ParameterError, match="reference"):
        parameters.from_runs(model_runs, 1.2)


def test_short_held_record_fails(model_runs):
    lines = (model_runs / "model_held.txt").read_text().splitlines()
    (model_runs / "model_held.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(parameters.ParameterError, match="not 7"):
        parameters.from_runs(model_runs, 1.0)


def test_repeated_held_input_fails(model_runs):
    lines = (model_runs / "model_held.txt").read_text().splitlines()
    lines[2] = lines[1]
    (model_runs / "model_held.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(parameters.ParameterError, match="repeats"):
        parameters.from_runs(model_runs, 1.0)


def test_missing_parameter_is_refused():
    values = parameters.nominal()
    del values["cap_p_b3_ff"]
    with pytest.raises(parameters.ParameterError, match="cap_p_b3_ff"):
        parameters.write("/dev/null", values, "a test")


def test_model_refuses_a_misordered_file(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters.write(path, parameters.nominal(), "a test")
    lines = path.read_text().splitlines()
    lines[4], lines[5] = lines[5], lines[4]
    path.write_text("\n".join(lines) + "\n")
    (tmp_path / "levels.txt").write_text("0.1\n")
    with pytest.raises(BenchError, match="failed"):
        modelrun.convert(tmp_path, modelrun.icarus(tmp_path), path, "levels", "levels", {"levels": tmp_path / "levels.txt"})


def test_truncated_codes_fail(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters.write(path, parameters.nominal(), "a test")
    (tmp_path / "levels.txt").write_text("0.1\n")
    command = ["sh", "-c", 'printf "51" > levels.codes; echo MODEL DONE', "model"]
    with pytest.raises(RecordError):
        modelrun.convert(tmp_path, command, path, "levels", "levels", {"levels": tmp_path / "levels.txt"})
