"""The estimator study's script imports (its run is outside CI: minutes on 8 workers)."""
import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_study_script_imports():
    spec = importlib.util.spec_from_file_location(
        "estimator_study", os.path.join(ROOT, "scripts", "estimator_study.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    assert callable(getattr(mod, "main", None))
