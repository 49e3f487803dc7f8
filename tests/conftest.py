# ----------------------------------------------------------------------------
# conftest.py  loader for the command benches' scripts
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


@pytest.fixture
def bench_script():
    """Load benches/NAME.py as a module."""
    def load(name):
        spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load
