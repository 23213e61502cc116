import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    """A script of benches/ loaded as a module under its own name."""
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
