"""Loading a Python file of the project by its path as a module (benches and tools that are scripts, not
packages: benches/figures.py, benches/model.py, a model file given on the command line)."""

import importlib.util
import sys


def load(path, name):
    """The module of the file at path, registered in sys.modules as name; ImportError when it can't be
    loaded (a missing file among them)."""
    spec = importlib.util.spec_from_file_location(name, path)
    if spec is None or spec.loader is None:
        raise ImportError(f"cannot load {path}")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    except FileNotFoundError as exc:
        del sys.modules[name]
        raise ImportError(f"cannot load {path}: {exc}") from exc
    return mod
