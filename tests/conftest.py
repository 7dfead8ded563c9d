"""Shared set-up of the tests: the project's root on the import path, here and in the subprocesses
that run a measurement as signoff does (`python3 -m meas.NAME`)."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
os.environ["PYTHONPATH"] = os.pathsep.join(p for p in (ROOT, os.environ.get("PYTHONPATH")) if p)
