"""Tests of scripts/crossings.py: reading what `signoff sim` printed, and the record.

The sample outputs below are copied from real `signoff sim` runs on this project (hold, access and
rowdec at ff 0.9 V 85 C, column at ss 1.32 V with dva = 0.05, and a bench that is not there), with
long lists shortened and, in the column's, temp=-40.0 added as a run with --at temp prints it; the
missed row and the garbled lines are edited from them, as marked.
"""
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "crossings.py")
_spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
cr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cr)

CONFIG = "signoff/dactyl.toml"
FF_HOT_LOW = cr.Crossing("fast-hot-low", "ff", 0.9, 85)
SS_COLD_HIGH = cr.Crossing("slow-cold-high", "ss", 1.32, -40)


def bench(name, apart=(), config=CONFIG, args=()):
    return cr.Bench(config, name, args, "a block", apart)


HOLD = bench("hold", args=("--samples", "0"))
COLUMN = bench("column", apart=("dva=0.05", "dva=-0.05"))
ACCESS = bench("access")
ROWDEC = bench("rowdec")

HOLD_OUT = """\
hold ff temp=85.0 vdd=0.9: snm_mv=343.42, snm_q0_mv=343.42, snm_q1_mv=343.42
Not a sign-off. Schematic of dactyl_bitcell; runs in build/crossings/hold-ff-0.9V-85C/spec
"""

COLUMN_OUT = """\
column ss dva=0.05 temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.1591, i_idle_vdd_na=3.8841, t_wwl_flip_ns=0.0887, t_rwl_q0_ns=0.3344, t_rwl_q1_ns=-0.1326, t_rwl_q_ns=0.3344
row column_read, met on the schematic: 4 (at least 4) at ss dva=0.05 temp=-40.0 vdd=1.32
row column_delay, met on the schematic: 0.3344 ns (at most 1.7) at ss dva=0.05 temp=-40.0 vdd=1.32
Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_inv_4, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_inv_2 and 8 more; runs in build/x/spec
"""
COLUMN_CASE = cr.Case(COLUMN, SS_COLD_HIGH, ("dva=0.05",))

ACCESS_OUT = """\
access ff temp=85.0 vdd=0.9: t_access_ns=1.2691, t_access0_ns=1.2691, t_access1_ns=0.51836
row access, met on the schematic: 1.26912 ns (at most 6) at ff temp=85.0 vdd=0.9
Not a sign-off. Schematic of sg13g2_inv_2, sg13g2_inv_4, sg13g2_buf_1, sg13g2_inv_1, dactyl_rowdec and 9 more; runs in build/x/spec
"""
# Edited from ACCESS_OUT: the access time past its row's limit.
ACCESS_MISSED = """\
access ff temp=85.0 vdd=0.9: t_access_ns=7.2691, t_access0_ns=7.2691, t_access1_ns=0.51836
row access, missed on the schematic: 7.26912 ns (at most 6) at ff temp=85.0 vdd=0.9
Not a sign-off. Schematic of sg13g2_inv_2 and 9 more; runs in build/x/spec
"""

ROWDEC_FAULT = """\
rowdec ff temp=85.0 vdd=0.9: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0, Simulation interrupted due to error! and 5 more; see build/x/run.log
row rowdec_all_addresses, not measured: 1 of 1 runs gave no value: at ff temp=85.0 vdd=0.9, ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0; see build/x/run.log
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_2 and 5 more; runs in build/x/spec
"""

NO_BENCH = "SIGNOFF ERROR: there is no bench write; there are: checkerboard, access, hold, leakage\n"


def case(b, x=FF_HOT_LOW, extra=()):
    return cr.Case(b, x, extra)


# ---- Known answers -------------------------------------------------------------------------------

def test_hold_known_answer():
    word, reason, got = cr.outcome(0, HOLD_OUT, case(HOLD))
    assert (word, reason) == ("ran", "")
    (point, summary, (figures, more)), = got["runs"]
    assert point == "ff temp=85.0 vdd=0.9"
    assert figures == [("snm_mv", "343.42"), ("snm_q0_mv", "343.42"), ("snm_q1_mv", "343.42")]
    assert more == 0 and got["rows"] == []
    assert cr.netlist_of(got["netlist"]) == "schematic"


def test_column_known_answer_with_rows_and_negative_figure():
    word, reason, got = cr.outcome(0, COLUMN_OUT, COLUMN_CASE)
    assert word == "ran"
    figures = dict(got["runs"][0][2][0])
    assert figures["t_rwl_q1_ns"] == "-0.1326" and figures["read_ok"] == "4"
    assert [(n, s) for n, s, _ in got["rows"]] == [("column_read", "met on the schematic"),
                                                   ("column_delay", "met on the schematic")]
    assert got["rows"][1][2] == "0.3344 ns (at most 1.7) at ss dva=0.05 temp=-40.0 vdd=1.32"


def test_missed_row_is_written_missed():
    word, reason, _ = cr.outcome(1, ACCESS_MISSED, case(ACCESS))
    assert word == "missed" and "access" in reason and "exit 1" in reason
    assert cr.outcome(0, ACCESS_OUT, case(ACCESS))[0] == "ran"


def test_failed_run_is_failed_with_signoffs_reason():
    word, reason, got = cr.outcome(1, ROWDEC_FAULT, case(ROWDEC))
    assert word == "FAILED"
    assert ".ic syntax error" in reason and "rowdec_all_addresses" in reason
    assert got["runs"][0][2] is None  # the summary is a reason, not figures


def test_signoff_error_is_failed():
    word, reason, _ = cr.outcome(2, NO_BENCH, case(bench("write")))
    assert word == "FAILED" and "there is no bench write" in reason


def test_truncated_figures_keep_their_count():
    figures, more = cr.parse_figures("a=1, b=2.5e-3, c=none and 7 more")
    assert figures == [("a", "1"), ("b", "2.5e-3"), ("c", "none")] and more == 7


# ---- Missing, garbled or another setting: never ran ---------------------------------------------

@pytest.mark.parametrize("text, why", [
    ("", "no line"),
    ("Not a sign-off. Schematic of x; runs in y\n", "no line"),
    (HOLD_OUT.splitlines()[0] + "\n", "Not a sign-off"),
    (HOLD_OUT.replace(": snm_mv", " snm_mv"), "no line"),  # the colon lost
    (HOLD_OUT.replace("hold ff", "hodl ff"), "no line"),
    (HOLD_OUT.replace("vdd=0.9", "vdd=1.32"), "not vdd=0.9"),
    (HOLD_OUT.replace("temp=85.0", "temp=-40.0"), "not temp=85"),
    (HOLD_OUT.replace("temp=85.0 ", ""), "without temp=85"),
    (HOLD_OUT.replace("hold ff", "hold ss"), "not corner ff"),
])
def test_missing_or_other_setting_fails(text, why):
    word, reason, _ = cr.outcome(0, text, case(HOLD))
    assert word == "FAILED" and why in reason


@pytest.mark.parametrize("edit", [
    ("read_ok=4,", "read_ok=4x,"),                 # a figure that is not a number
    ("read_ok=4,", "read_ok,"),                    # a figure without its value
    ("met on the schematic: 4", "mett on the schematic: 4"),   # an unknown verdict
    ("0.3344 ns (at most 1.7)", "0.33.44 ns (at most 1.7)"),   # a row's value garbled
    ("(at least 4) at ss dva=0.05", "(at least 4) at ss dva=-0.05"),  # a row at another setting
])
def test_garbled_column_lines_fail(edit):
    old, new = edit
    assert old in COLUMN_OUT
    word, _, _ = cr.outcome(0, COLUMN_OUT.replace(old, new, 1), COLUMN_CASE)
    assert word == "FAILED"


def test_run_at_other_dva_fails():
    other = cr.Case(COLUMN, SS_COLD_HIGH, ("dva=-0.05",))
    word, reason, _ = cr.outcome(0, COLUMN_OUT, other)
    assert word == "FAILED" and "dva=-0.05" in reason


def test_figure_printed_none_fails():
    text = HOLD_OUT.replace("snm_q0_mv=343.42", "snm_q0_mv=none")
    word, reason, _ = cr.outcome(0, text, case(HOLD))
    assert word == "FAILED" and "snm_q0_mv" in reason


def test_other_lines_are_kept_and_exit_status_backs_up():
    text = HOLD_OUT + "ro hold_margin, missed: 12 mV\n"  # a row's line garbled past recognising
    word, _, got = cr.outcome(0, text, case(HOLD))
    assert word == "ran" and got["other"] == ["ro hold_margin, missed: 12 mV"]
    rec = cr.Record(case(HOLD), ["signoff"], 0, text, None, 0.0, word, "", got)
    assert "ro hold_margin, missed: 12 mV" in cr.printed_figures(rec)
    assert cr.outcome(1, text, case(HOLD))[0] == "FAILED"  # signoff's exit status says it failed


def test_nonzero_exit_without_a_reason_fails():
    word, reason, _ = cr.outcome(1, HOLD_OUT, case(HOLD))
    assert word == "FAILED" and "exit 1" in reason


# ---- Cases, commands and missing inputs -----------------------------------------------------------

def test_cases_and_commands():
    todo = cr.cases([HOLD, COLUMN], cr.CROSSINGS, None)
    assert len(todo) == 4 + 4 * 3
    cmd = cr.command(cr.Case(COLUMN, SS_COLD_HIGH, ("dva=-0.05",)), "build/crossings")
    assert cmd == ["signoff", "sim", CONFIG, "column", "--corner", "ss", "--at", "vdd=1.32",
                   "--at", "temp=-40", "--at", "dva=-0.05", "-j", "1",
                   "--out", "build/crossings/column-ss-1.32V-m40C-dva-0.05"]
    ids = [cr.case_id(c) for c in cr.cases()]
    assert len(set(ids)) == len(ids)


def test_the_four_crossings():
    assert [(x.corner, x.vdd, x.temp) for x in cr.CROSSINGS] == [
        ("ss", 1.32, -40), ("ff", 0.9, 85), ("ff", 0.9, -40), ("ss", 0.9, 85)]


def test_missing_config_or_deck(tmp_path):
    assert "configuration" in cr.missing_input(bench("x", config="signoff/none.toml"), tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "a.toml").write_text('[[bench]]\nname = "x"\ndeck = "benches/x.sp"\n')
    assert "deck benches/x.sp" in cr.missing_input(bench("x", config="signoff/a.toml"), tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.sp").write_text("* x\n")
    assert cr.missing_input(bench("x", config="signoff/a.toml"), tmp_path) is None


# ---- End to end with a stand-in for signoff's printing --------------------------------------------

FAKE = '''#!{python}
import sys
a = sys.argv[1:]
name, corner = a[2], a[a.index("--corner") + 1]
ats = dict(a[i + 1].split("=") for i, w in enumerate(a) if w == "--at")
point = corner + "".join(f" {{k}}={{float(v) if k == 'temp' else v}}" for k, v in sorted(ats.items()))
if name == "broken":
    print(f"broken {{point}}: ngspice: Error: x; see log")
    print("Not a sign-off. Schematic of a; runs in b")
    sys.exit(1)
if name == "mute":
    print("garbled")
    sys.exit(0)
print(f"{{name}} {{point}}: t_ns=1.5, n=2")
print(f"row r, met on the schematic: 1.5 ns (at most 1.7) at {{point}}")
print("Not a sign-off. Schematic of a; runs in b")
'''


def test_end_to_end_record(tmp_path):
    fake = tmp_path / "signoff"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(0o755)
    (tmp_path / "signoff.toml").write_text('[[bench]]\nname = "good"\n[[bench]]\nname = "broken"\n')
    benches = [bench("good", config="signoff.toml"), bench("broken", config="signoff.toml"),
               bench("mute", config="signoff.toml"), bench("gone", config="nothere.toml")]
    todo = cr.cases(benches, cr.CROSSINGS[:1], None)
    records = cr.run_all(todo, "out", str(fake), 2, root=str(tmp_path), say=lambda *_: None)
    words = {r.case.bench.name: r.word for r in records}
    assert words == {"good": "ran", "broken": "FAILED", "mute": "FAILED", "gone": "FAILED"}
    import datetime
    now = datetime.datetime(2026, 1, 2, 3, 4, tzinfo=datetime.timezone.utc)
    text = cr.render(records, now, now, 60.0, "abc1234", 2)
    assert "1 of 4 cases ran with every row met; 0 missed a row; 3 failed." in text
    assert "- FAILED gone-ss-1.32V-m40C: not run: the configuration nothere.toml is missing" in text
    assert "ngspice: Error: x; see log" in text
    assert "ss temp=-40.0 vdd=1.32: t_ns=1.5, n=2" in text
    assert "| garbled |" in text and "output unreadable: no line 'mute ss" in text
    assert "`" + str(fake) + " sim signoff.toml good --corner ss --at vdd=1.32 --at temp=-40 -j 1 --out out/good-ss-1.32V-m40C`" in text
    assert (tmp_path / "out" / "logs" / "good-ss-1.32V-m40C.log").read_text().startswith("$ ")


def test_too_many_jobs_refused():
    done = subprocess.run([sys.executable, SCRIPT, "-j", "3", "--dry-run"], capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode == 2 and "-j takes 1 to 2" in done.stderr


@pytest.mark.parametrize("broken, rc", [(False, 0), (True, 1)])
def test_main_exit_status_and_record(tmp_path, broken, rc):
    fake = tmp_path / "signoff"
    body = FAKE.format(python=sys.executable)
    if broken:  # the column bench's runs fail
        body = body.replace('if name == "broken":', 'if name in ("broken", "column"):')
    fake.write_text(body)
    fake.chmod(0o755)
    record = tmp_path / "crossings.md"
    done = subprocess.run([sys.executable, SCRIPT, "--signoff", str(fake), "--record", str(record),
                           "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == rc, done.stderr
    text = record.read_text()
    n = len(cr.cases())
    failed = 13 if broken else 0  # the column bench: 4 crossings x 3 supplies, and its reference
    assert f"{n - failed} of {n} cases ran with every row met; 0 missed a row; {failed} failed." in text
    for b in cr.BENCHES:
        assert f"## {b.name} ({b.config})" in text
    assert "## Not in this run" in text
