#!/usr/bin/env python3
"""The figures of the control logic's OpenROAD flow (flow/run.sh, architecture section 8).

    python3 -m meas.flow ROUTE_LOG DRC_REPORT STA_LOG [STA_LOG ...]

ROUTE_LOG is the flow's detailed-routing log (5_2_route.log), DRC_REPORT the router's violation
report (5_route_drc.rpt), each STA_LOG the output of flow/sta.tcl at one Liberty corner. Prints

  route_violations        violations left by the detailed router: the last "Number of violations"
                          of the log, which must equal the violations listed in the report
  setup_slack_ns          the worst setup slack over every timed endpoint at every corner (at a
                          latch that borrows, the borrow it has left, as flow/sta.tcl gives it)
  hold_slack_ns           the worst hold slack, the same way

and a line naming each worst endpoint. Any missing file, a log without the router's count, a report
that disagrees with it, an STA log that is garbled, unfinished, without setup or hold endpoints,
repeated for a corner, or with an untimed endpoint other than the gated clocks WCLK and RCLK is an
error: the script prints no figure and exits 1.
"""
import math
import os
import re
import sys

# Outputs that are clocks for the decoder, not data: untimed at this block's edge by design.
UNTIMED_OK = {"WCLK", "RCLK"}

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
END = re.compile(r"^dactyl_sta_end corner=(\S+) check=(setup|hold) kind=(\S+) "
                 r"slack_ns=(\S+) pin=(\S+)$")
UNTIMED = re.compile(r"^dactyl_sta_unconstrained pin=(\S+)$")
DONE = re.compile(r"^dactyl_sta_done corner=(\S+)$")


class FlowError(Exception):
    """Missing, garbled or incomplete flow output."""


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"no file {path}")
    with open(path, errors="replace") as f:
        return f.read()


def route_violations(log_text, report_text):
    """The router's final violation count, checked against its report."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the routing log has no 'Number of violations' line: "
                        "detailed routing did not run or did not finish")
    n = int(counts[-1])
    listed = sum(1 for line in report_text.splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != n:
        raise FlowError(f"the routing log ends with {n} violations, its report lists {listed}")
    return n


def parse_sta(text, name="STA log"):
    """{(check): [(slack, pin, kind)]}, the corner's name; raises FlowError."""
    corner = None
    done = False
    ends = {"setup": [], "hold": []}
    for n, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("dactyl_sta"):
            continue
        m = END.match(line)
        if m:
            c, check, kind, slack, pin = m.groups()
            try:
                value = float(slack)
            except ValueError:
                raise FlowError(f"{name}:{n}: slack {slack!r} is not a number") from None
            if not math.isfinite(value):
                raise FlowError(f"{name}:{n}: slack {slack!r} is not finite")
            if corner is None:
                corner = c
            elif c != corner:
                raise FlowError(f"{name}:{n}: corner {c} in a log of corner {corner}")
            ends[check].append((value, pin, kind))
            continue
        m = UNTIMED.match(line)
        if m:
            if m.group(1) not in UNTIMED_OK:
                raise FlowError(f"{name}:{n}: endpoint {m.group(1)} is not timed")
            continue
        m = DONE.match(line)
        if m:
            if corner is not None and m.group(1) != corner:
                raise FlowError(f"{name}:{n}: done for corner {m.group(1)}, not {corner}")
            done = True
            continue
        raise FlowError(f"{name}:{n}: unreadable line {line!r}")
    if not done:
        raise FlowError(f"{name}: the timing script did not finish (no dactyl_sta_done)")
    for check, rows in ends.items():
        if not rows:
            raise FlowError(f"{name}: no {check} endpoints")
    return corner, ends


def worst(corners):
    """{check: (slack, pin, kind, corner)} over {corner: ends}."""
    out = {}
    for check in ("setup", "hold"):
        best = None
        for corner, ends in corners.items():
            for slack, pin, kind in ends[check]:
                if best is None or slack < best[0]:
                    best = (slack, pin, kind, corner)
        out[check] = best
    return out


def figures(route_log, drc_report, sta_logs):
    """The three figures and the worst endpoints; raises FlowError."""
    if not sta_logs:
        raise FlowError("no STA log given")
    n = route_violations(read_text(route_log), read_text(drc_report))
    corners = {}
    for path in sta_logs:
        corner, ends = parse_sta(read_text(path), path)
        if corner in corners:
            raise FlowError(f"corner {corner} given twice")
        corners[corner] = ends
    w = worst(corners)
    return n, w


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        n, w = figures(argv[0], argv[1], argv[2:])
    except FlowError as e:
        print(f"meas.flow: {e}", file=sys.stderr)
        return 1
    for check in ("setup", "hold"):
        slack, pin, kind, corner = w[check]
        print(f"flow: worst {check} at {pin} ({kind}), {corner} corner")
    print(f"route_violations = {n}")
    print(f"setup_slack_ns = {w['setup'][0]:.4f}")
    print(f"hold_slack_ns = {w['hold'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
