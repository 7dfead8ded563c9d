"""The committed generated files equal their generators' output; the generators refuse bad
arguments with a message and write nothing."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GENERATED = [
    (["cells/gen_array.py"], "cells/dactyl_array.sp"),
    (["cells/gen_macro.py"], "cells/dactyl_macro.sp"),
    (["benches/gen_stim.py", "checkerboard"], "benches/checkerboard_stim.inc"),
    (["benches/gen_stim.py", "access"], "benches/access_stim.inc"),
    (["benches/gen_stim.py", "energy"], "benches/energy_stim.inc"),
    (["benches/gen_stim.py", "lanes"], "benches/lanes_stim.inc"),
    (["benches/gen_ic.py", "access"], "benches/access_ic.inc"),
    (["benches/gen_ic.py", "leakage"], "benches/leakage_ic.inc"),
    (["benches/gen_macro_save.py"], "benches/macro_save.inc"),
    (["benches/gen_wl_loads.py"], "benches/wl_loads.inc"),
    (["benches/gen_array_leak.py"], "benches/array_leak_lines.inc"),
    (["benches/gen_retention.py"], "benches/retention_stim.inc"),
]


def gen(args, out):
    return subprocess.run([sys.executable] + [os.path.join(ROOT, args[0])] + args[1:] + [out],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("args, committed", GENERATED)
def test_committed_equals_generated(tmp_path, args, committed):
    ext = os.path.splitext(committed)[1]
    out = str(tmp_path / ("fresh" + ext))
    p = gen(args, out)
    assert p.returncode == 0, p.stderr
    with open(out) as a, open(os.path.join(ROOT, committed)) as b:
        assert a.read() == b.read(), f"{committed} is stale: run make generated"


@pytest.mark.parametrize("args, bad", [
    (["benches/gen_stim.py", "nosuchplan"], "x.inc"),
    (["benches/gen_stim.py", "access"], "x.txt"),
    (["benches/gen_ic.py", "read"], "x.inc"),
    (["cells/gen_macro.py"], "x.cir"),
    (["benches/gen_macro_save.py"], "x.sp"),
    (["benches/gen_wl_loads.py"], "x.sp"),
    (["benches/gen_array_leak.py"], "x.sp"),
    (["benches/gen_retention.py"], "x.sp"),
])
def test_bad_arguments_refused(tmp_path, args, bad):
    out = str(tmp_path / bad)
    p = gen(args, out)
    assert p.returncode != 0
    assert "usage" in p.stderr
    assert os.listdir(tmp_path) == []


def test_stimulus_setup_and_hold_edges():
    # every input change of cycle k's window happens at thold after a rise or tsetup before one
    text = open(os.path.join(ROOT, "benches/checkerboard_stim.inc")).read()
    assert "{2*tper-tsetup}" in text and "{1*tper+thold}" in text
    body = [ln for ln in text.splitlines() if ln.startswith("+")]
    for ln in body:
        for tok in ln.replace("+ PWL(", "").replace(")", "").split():
            if tok.startswith("{") and "tper" in tok:
                assert ("thold" in tok or "tsetup" in tok or "tedge/2" in tok), tok
