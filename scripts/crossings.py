#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the specification's ranges, and record
what signoff printed for each run in docs/crossings.md (architecture section 5, last paragraph).

Usage: python3 scripts/crossings.py [-j 1|2] [--record docs/crossings.md] [--out build/crossings]
                                    [--dry-run] [--signoff signoff]
       (make crossings runs it from the project's root)

Each case is one `signoff sim CONFIG BENCH --corner C --at vdd=V --at temp=T [--at NAME=VALUE]
-j 1 --out build/crossings/CASE`, at most two at a time. The record copies, for each case, the
bench's figures and the rows' verdicts exactly as signoff printed them, with the command, its start
time, its wall time and its exit status; signoff's whole output stays in build/crossings/logs/.
This script judges nothing that signoff judges: it only reads signoff's printed lines, and a case
is written as ran only when those lines are there, readable and for the setting asked. A case whose
configuration or deck is missing, whose run failed, whose output can't be read, or whose run
printed a figure as none is written as FAILED with its reason; a row that signoff printed as missed
or not measured is written as such. The exit status is 0 only when every case ran with every row
met; the record is written in every case.
"""
import argparse
import collections
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib

# ---- What runs ----------------------------------------------------------------------------------
# One line a bench: configuration, bench, signoff's further arguments, the block it stands for, and
# the settings run apart at every crossing beside the plain case (VDDA and VDD apart: dva = VDDA -
# VDD). Adding a bench is one line here; a bench whose configuration or deck is missing fails.
Bench = collections.namedtuple("Bench", "config name args block apart")
MAIN = "signoff/dactyl.toml"
BENCHES = [
    Bench(MAIN, "hold", ("--samples", "0"), "bitcell: butterfly margin of the nominal cell "
          "(--samples 0 leaves out the 100-sample row hold_margin)", ()),
    Bench(MAIN, "column", ("--samples", "0"), "column slice: precharge, write driver, sense (one "
          "column; --samples 0 leaves out the mismatch rows)", ("dva=0.05", "dva=-0.05")),
    Bench(MAIN, "rowdec", (), "row decoder with its dummy row, alone with its loads", ()),
    Bench(MAIN, "access", (), "whole macro with the control logic and the extracted array "
          "(3 cycles)", ()),
    Bench(MAIN, "write", ("--samples", "0"), "a cell written through the write driver by the "
          "corner's word-line pulse (--samples 0: the nominal cell)", ()),
    Bench(MAIN, "ordering", ("--samples", "0"), "the decoder's end-of-access orderings, alone with "
          "its loads (--samples 0: no mismatch)", ()),
    Bench("signoff/dactyl_array.toml", "array_leak", (), "the drawn array alone, extracted: idle "
          "leakage", ()),
]
# Blocks and comparisons that this run leaves out, with the reason; the record lists them. When one
# comes, move its line into BENCHES.
NOT_IN_RUN = [
    (MAIN, "checkerboard", "the whole macro's function: its row runs at every corner in CI; "
     "access stands for the whole macro here, at a tenth of the time"),
]

# The crossings: (name, corner, vdd in V, temp in C). The corners' processes, res, cap and hbt are
# signoff/dactyl.limits.toml's; the supply and temperature are set here.
Crossing = collections.namedtuple("Crossing", "name corner vdd temp")
CROSSINGS = [
    Crossing("slow-cold-high", "ss", 1.32, -40),
    Crossing("fast-hot-low", "ff", 0.9, 85),
    Crossing("fast-cold-low", "ff", 0.9, -40),
    Crossing("slow-hot-low", "ss", 0.9, 85),
]
# Each bench once more at the typical corner, as it is: a reference that tells a failure of the
# crossing from a failure of the bench itself.
REFERENCE = Crossing("typical (reference)", "tt", 1.2, 27)

MOST_JOBS = 2  # the project's share of the machine's cores (one ngspice run is one thread)


class Unreadable(Exception):
    """signoff's printed output is missing a line, garbled, or for another setting than asked."""


# ---- The cases ----------------------------------------------------------------------------------

Case = collections.namedtuple("Case", "bench crossing extra")  # extra: (NAME=VALUE, ...)


def cases(benches=BENCHES, crossings=CROSSINGS, reference=REFERENCE):
    out = []
    for b in benches:
        for x in crossings:
            out.append(Case(b, x, ()))
            out += [Case(b, x, (setting,)) for setting in b.apart]
        if reference is not None:
            out.append(Case(b, reference, ()))
    return out


def case_id(case):
    """A name for the run's folder and log: access-ss-1.32V-m40C, column-ff-0.9V-85C-dva+0.05."""
    x = case.crossing
    words = [case.bench.name, x.corner, f"{x.vdd:g}V", f"{x.temp:g}C".replace("-", "m")]
    for name, value in settings(case).items():
        if name not in ("vdd", "temp"):
            words.append(f"{name}{value:+g}")
    return "-".join(words)


def settings(case):
    """{name: value} that the case asks signoff for."""
    got = {"vdd": float(case.crossing.vdd), "temp": float(case.crossing.temp)}
    for s in case.extra:
        name, _, value = s.partition("=")
        got[name] = float(value)
    return got


def command(case, out_root, signoff="signoff"):
    b, x = case.bench, case.crossing
    cmd = [signoff, "sim", b.config, b.name, "--corner", x.corner,
           "--at", f"vdd={x.vdd:g}", "--at", f"temp={x.temp:g}"]
    for s in case.extra:
        cmd += ["--at", s]
    cmd += list(b.args) + ["-j", "1", "--out", os.path.join(out_root, case_id(case))]
    return cmd


def missing_input(bench, root="."):
    """Why the bench can't run (its configuration or its deck is missing), or None."""
    path = os.path.join(root, bench.config)
    if not os.path.isfile(path):
        return f"the configuration {bench.config} is missing"
    try:
        with open(path, "rb") as f:
            config = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        return f"the configuration {bench.config} can't be read: {e}"
    for entry in config.get("bench", []):
        if entry.get("name") == bench.name and "deck" in entry:
            if not os.path.isfile(os.path.join(root, entry["deck"])):
                return (f"the deck {entry['deck']} of bench {bench.name} in {bench.config} "
                        "is missing")
    # A bench not listed in the file itself may come from an included file: signoff says.
    return None


# ---- Reading what signoff printed ---------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}|none|{NUMBER}\.\.{NUMBER}(?:\(sigma \S+\))?)")
ROW = re.compile(r"row (\S+), ((?:not measured|measured|met|missed)(?: on the schematic)?): (.*)")
ROW_VALUE = re.compile(rf"({NUMBER})(?: (\S+))? \((.+?)\) at (.+?)"
                       rf"(?:; \d+ values from {NUMBER} to {NUMBER}(?:, \d+ outside)?)?")
MORE = re.compile(r" and (\d+) more$")


def parse_point(text, corner, wanted):
    """Check a printed point ('ff temp=85.0 vdd=0.9') against the corner and settings asked."""
    words = text.split()
    if words and words[-1] == "mismatch":
        words = words[:-1]
    if not words or words[0] != corner:
        raise Unreadable(f"signoff ran '{text}', not corner {corner}")
    got = {}
    for w in words[1:]:
        name, eq, value = w.partition("=")
        if not eq or not re.fullmatch(NUMBER, value):
            got[name] = value
            continue
        got[name] = float(value)
    for name, value in wanted.items():
        if name not in got:
            raise Unreadable(f"signoff ran '{text}', without {name}={value:g}")
        if not isinstance(got[name], float) or abs(got[name] - value) > 1e-9 * max(1.0, abs(value)):
            raise Unreadable(f"signoff ran '{text}', not {name}={value:g}")
    return got


def parse_figures(summary):
    """[(name, value as printed)], and how many more signoff left out ('and N more'); None when the
    summary is not a list of figures (a failed run's reason)."""
    more = 0
    m = MORE.search(summary)
    body = summary[:m.start()] if m else summary
    items = body.split(", ")
    found = [FIGURE.fullmatch(item) for item in items]
    if not all(found):
        return None
    if m:
        more = int(m.group(1))
    return [(f.group(1), f.group(2)) for f in found], more


def parse(text, case):
    """Read one run's printed output: {'runs': [(point, summary, parse_figures(summary))],
    'rows': [(name, status, detail)], 'errors': [SIGNOFF ERROR's words], 'netlist': the last line,
    'other': [any other line, kept for the record]}. Raises Unreadable."""
    bench, corner, wanted = case.bench.name, case.crossing.corner, settings(case)
    got = {"runs": [], "rows": [], "errors": [], "netlist": None, "other": []}
    for line in text.splitlines():
        if line.startswith("SIGNOFF ERROR:"):
            got["errors"].append(line[len("SIGNOFF ERROR:"):].strip())
        elif line.startswith("row "):
            m = ROW.fullmatch(line)
            if not m:
                raise Unreadable(f"a row's line can't be read: {line!r}")
            name, status, detail = m.groups()
            if status.split(" on ")[0] in ("met", "missed", "measured"):
                v = ROW_VALUE.fullmatch(detail)
                if not v:
                    raise Unreadable(f"row {name}'s value can't be read: {detail!r}")
                parse_point(v.group(4), corner, wanted)
            got["rows"].append((name, status, detail))
        elif line.startswith("Not a sign-off."):
            got["netlist"] = line
        elif line.startswith(bench + " ") and ": " in line:
            point, _, summary = line[len(bench) + 1:].partition(": ")
            parse_point(point, corner, wanted)
            got["runs"].append((point, summary, parse_figures(summary)))
        elif line.strip():
            got["other"].append(line)
    if got["errors"]:
        return got
    if not got["runs"]:
        raise Unreadable(f"no line '{bench} {corner} ...: figures' in signoff's output")
    if got["netlist"] is None:
        raise Unreadable("no line 'Not a sign-off. ...' in signoff's output")
    return got


def netlist_of(line):
    """schematic, extracted or configured, from signoff's last line."""
    if line is None:
        return ""
    for start, word in (("Not a sign-off. Schematic of", "schematic"),
                        ("Not a sign-off. Extracted netlists", "extracted"),
                        ("Not a sign-off. Configured netlists", "configured")):
        if line.startswith(start):
            return word
    return "unknown"


def outcome(rc, text, case):
    """(word, reason, what was read): word 'ran', 'missed' or 'FAILED', from the exit status and
    what signoff printed."""
    try:
        got = parse(text, case)
    except Unreadable as e:
        return "FAILED", f"exit {rc}; output unreadable: {e}", None
    if got["errors"]:
        return "FAILED", f"exit {rc}; signoff error: " + "; ".join(got["errors"]), got
    reasons = []
    for point, summary, figures in got["runs"]:
        if figures is None:
            reasons.append(f"run {point} failed: {summary}")
            continue
        nones = [name for name, value in figures[0] if value == "none"]
        if nones:
            reasons.append(f"run {point} printed no number for {', '.join(nones)}")
    unmeasured = [name for name, status, _ in got["rows"] if status.startswith("not measured")]
    missed = [name for name, status, _ in got["rows"] if status.startswith("missed")]
    if unmeasured:
        reasons.append("row not measured: " + ", ".join(unmeasured))
    if reasons:
        return "FAILED", f"exit {rc}; " + "; ".join(reasons), got
    if missed:
        return "missed", f"exit {rc}; row missed: " + ", ".join(missed), got
    if rc != 0:
        return "FAILED", f"exit {rc} with no failure in what signoff printed", got
    return "ran", "", got


# ---- Running ------------------------------------------------------------------------------------

Record = collections.namedtuple("Record", "case cmd rc text start seconds word reason got")


def run_case(case, out_root, signoff, root="."):
    cmd = command(case, out_root, signoff)
    start = datetime.datetime.now(datetime.timezone.utc)
    why = missing_input(case.bench, root)
    if why:
        return Record(case, cmd, None, "", start, 0.0, "FAILED", f"not run: {why}", None)
    t0 = time.monotonic()
    try:
        done = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              cwd=root)
        rc, text = done.returncode, done.stdout
    except OSError as e:
        rc, text = None, ""
        seconds = time.monotonic() - t0
        return Record(case, cmd, rc, text, start, seconds, "FAILED", f"not run: {e}", None)
    seconds = time.monotonic() - t0
    logs = os.path.join(root, out_root, "logs")
    os.makedirs(logs, exist_ok=True)
    with open(os.path.join(logs, case_id(case) + ".log"), "w") as f:
        f.write(f"$ {' '.join(cmd)}\n"
                f"# started {start:%Y-%m-%d %H:%M:%S} UTC, {seconds:.0f} s, exit {rc}\n{text}")
    word, reason, got = outcome(rc, text, case)
    return Record(case, cmd, rc, text, start, seconds, word, reason, got)


def run_all(todo, out_root, signoff, jobs, root=".", say=lambda line: print(line, flush=True)):
    # The macro's long benches first, so that the short ones fill in at the end.
    order = sorted(range(len(todo)), key=lambda i: -BENCHES_ORDER.get(todo[i].bench.name, 0))
    records = [None] * len(todo)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_case, todo[i], out_root, signoff, root): i for i in order}
        for future in concurrent.futures.as_completed(futures):
            i = futures[future]
            r = records[i] = future.result()
            say(f"{r.word:7} {case_id(r.case)} ({r.seconds:.0f} s)"
                + (f": {r.reason}" if r.reason else ""))
    return records


BENCHES_ORDER = {b.name: i for i, b in enumerate(BENCHES)}


# ---- The record ---------------------------------------------------------------------------------

def cell(text):
    return text.replace("|", r"\|").replace("\n", "<br>")


def case_label(case):
    x = case.crossing
    words = [f"{x.name}: {x.corner}, {x.vdd:g} V, {x.temp:g} C"]
    words += [f"{s} V (VDDA - VDD)" if s.startswith("dva=") else s for s in case.extra]
    return ", ".join(words)


def printed_figures(r):
    if r.got is None:  # not run, or output unreadable: what it printed, as it printed it
        text = r.text.strip()
        return cell(text[:600] + (" ..." if len(text) > 600 else "")) if text else ""
    lines = [f"{point}: {summary}" for point, summary, _ in r.got["runs"]] + r.got["other"]
    return "<br>".join(cell(line) for line in lines)


def printed_rows(r):
    if r.got is None:
        return ""
    rows = [cell(f"row {n}, {s}: {d}") for n, s, d in r.got["rows"]]
    return "<br>".join(rows) or "(no row printed)"


def render(records, began, ended, wall, commit, jobs, out_root="build/crossings",
           not_in_run=NOT_IN_RUN, crossings=CROSSINGS):
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench, run once outside CI at the crossings that the "
        "specification's ranges allow (specification, before the corners count as closed; "
        "architecture section 5). Written by `make crossings` (scripts/crossings.py); every figure "
        "and verdict below is copied from what `signoff sim` printed for its run, with the run's "
        "command. **Schematic** simulations with estimated wire loads unless the Netlist column "
        "says otherwise; none is a sign-off.",
        "",
        f"Run from {began:%Y-%m-%d %H:%M} to {ended:%Y-%m-%d %H:%M} UTC on commit {commit}, "
        f"{len(records)} cases, at most {jobs} at a time (`-j 1` each); "
        f"wall time {wall / 60:.1f} min. Each run's folder is the `--out` of its command; "
        f"signoff's whole output is in {out_root}/logs/CASE.log (not committed).",
        "",
        "| Crossing | Corner | VDD | Temperature |",
        "|---|---|---|---|",
    ]
    lines += [f"| {x.name} | {x.corner} | {x.vdd:g} V | {x.temp:g} C |" for x in crossings]
    lines += ["", "The corner sets the process (and at ss and ff the resistors', capacitors' and "
              "HBTs' wcs or bcs) from signoff/dactyl.limits.toml; `--at` sets the supply and "
              "temperature. VDDA and VDD apart: the column bench's dva = VDDA - VDD. Each bench "
              "also ran once at the typical corner as a reference.", ""]
    bad = [r for r in records if r.word != "ran"]
    lines += ["## Summary", ""]
    ran = sum(r.word == "ran" for r in records)
    lines.append(f"{ran} of {len(records)} cases ran with every row met; "
                 f"{sum(r.word == 'missed' for r in records)} missed a row; "
                 f"{sum(r.word == 'FAILED' for r in records)} failed.")
    lines.append("")
    for r in bad:
        lines.append(f"- {r.word} {case_id(r.case)}: {r.reason}")
    if bad:
        lines.append("")
    by_bench = collections.OrderedDict()
    for r in records:
        by_bench.setdefault((r.case.bench.config, r.case.bench.name), []).append(r)
    for (config, name), group in by_bench.items():
        lines += [f"## {name} ({config}): {group[0].case.bench.block}", "",
                  "| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist "
                  "| Started (UTC), wall | Command |",
                  "|---|---|---|---|---|---|---|---|"]
        for r in group:
            exit_word = "not run" if r.rc is None else str(r.rc)
            # a failure's reason often repeats what signoff printed: in full in the Summary
            word = ("FAILED, see Summary" if r.word == "FAILED"
                    else r.word + (": " + r.reason if r.reason else ""))
            netlist = netlist_of(r.got["netlist"]) if r.got else ""
            lines.append("| " + " | ".join([
                cell(case_label(r.case)), printed_figures(r), printed_rows(r), exit_word,
                cell(word),
                netlist, f"{r.start:%Y-%m-%d %H:%M:%S}, {r.seconds:.0f} s",
                f"`{' '.join(r.cmd)}`"]) + " |")
        lines.append("")
    lines += ["## Not in this run", ""]
    lines += [f"- {name} ({config}): {why}" for config, name, why in not_in_run] or ["- nothing"]
    lines.append("")
    return "\n".join(lines)


def git_commit(root="."):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, cwd=root, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!docs/crossings.md"],
                               capture_output=True, text=True, cwd=root, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("-j", "--jobs", type=int, default=MOST_JOBS, help="cases at a time (1 or 2)")
    p.add_argument("--record", default="docs/crossings.md")
    p.add_argument("--out", default="build/crossings", help="runs' folders and logs")
    p.add_argument("--signoff", default="signoff", help="the signoff command")
    p.add_argument("--dry-run", action="store_true", help="print the commands and run nothing")
    args = p.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        p.error(f"-j takes 1 to {MOST_JOBS} (the project's share of the cores)")
    todo = cases()
    if args.dry_run:
        for c in todo:
            print(" ".join(command(c, args.out, args.signoff)))
        return 0
    commit = git_commit()
    began, t0 = datetime.datetime.now(datetime.timezone.utc), time.monotonic()
    records = run_all(todo, args.out, args.signoff, args.jobs)
    wall, ended = time.monotonic() - t0, datetime.datetime.now(datetime.timezone.utc)
    with open(args.record, "w") as f:
        f.write(render(records, began, ended, wall, commit, args.jobs, args.out))
    bad = [r for r in records if r.word != "ran"]
    print(f"{len(records) - len(bad)} of {len(records)} cases ran with every row met; "
          f"wall time {wall / 60:.1f} min; record {args.record}")
    for r in bad:
        print(f"{r.word} {case_id(r.case)}: {r.reason}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
