# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the tests
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import shutil

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
MODEL_RUNS = pathlib.Path(__file__).resolve().parent / "cases" / "model_runs"


@pytest.fixture
def bench_script():
    """Load benches/NAME.py as a module."""
    def load(name):
        spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load


@pytest.fixture
def model_runs(tmp_path):
    """A copy of the model bench's block runs in tmp_path, to be altered by the test."""
    for path in MODEL_RUNS.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path
