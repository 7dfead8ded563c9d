"""Access time (CLK rise to Q 50%) against supply at each corner, from an access sweep's table.

    python3 -m plots.access_supply VALUES_CSV OUT.png "caption naming the run"
VALUES_CSV is the spec/values.csv that `signoff sim ... access --at vdd=...` leaves: rows
'access,CORNER temp=T vdd=V,VALUE,ns,NETLIST'.
"""
import csv
import re
import sys

from plots import common
from plots.common import PlotError, figure, save

WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+) vdd=([\d.]+)$")


def read_access(path):
    """{(corner, temp): [(vdd, ns), ...]} sorted by vdd; refuses a garbled or empty table."""
    out = {}
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise PlotError(str(e))
    for r in rows:
        if r.get("row") != "access":
            continue
        m = WHERE.match(r.get("where", ""))
        if not m or r.get("unit") != "ns":
            raise PlotError(f"{path}: unexpected access row {r}")
        try:
            v = float(r["value"])
        except ValueError:
            raise PlotError(f"{path}: not a number in {r}")
        out.setdefault((m.group(1), float(m.group(2))), []).append((float(m.group(3)), v))
    if not out:
        raise PlotError(f"{path}: no access rows")
    return {k: sorted(v) for k, v in out.items()}


def draw(path, out, source):
    data = read_access(path)
    fig, ax = figure()
    corners = sorted({c for c, _ in data})
    for i, c in enumerate(corners):
        for temp, ls in ((-40.0, "-"), (85.0, "--")):
            pts = data.get((c, temp))
            if pts:
                ax.plot([p[0] for p in pts], [p[1] for p in pts], ls, marker="o", ms=3,
                        color=f"C{i}", label=f"{c} {temp:.0f} C")
    ax.plot([0.9], [6.0], "kx")
    ax.annotate("limit 6 ns at 0.9 V", (0.9, 6.0), xytext=(0.95, 5.4), fontsize=7)
    ax.set_xlabel("VDD = VDDA (V)")
    ax.set_ylabel("access, CLK to Q (ns)")
    ax.set_ylim(0, 6.5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title("Read access against supply", fontsize=9)
    save(fig, out, source)


def main(argv):
    return common.main(draw, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
