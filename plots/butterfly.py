"""The hold bench's butterfly at one corner, with each lobe's largest square (meas/snm.py).

    python3 -m plots.butterfly RUN_DIR OUT.png "caption naming the run"
RUN_DIR holds the hold bench's hold_q.txt and hold_qb.txt.
"""
import os
import sys

from matplotlib.patches import Rectangle

from meas.snm import CurveError, read_curve, snm_squares
from plots import common
from plots.common import PlotError, figure, save


def draw(run_dir, out, source):
    try:
        q_in, qb_out = read_curve(os.path.join(run_dir, "hold_q.txt")).T
        qb_in, q_out = read_curve(os.path.join(run_dir, "hold_qb.txt")).T
        upper, lower = snm_squares(q_in, qb_out, qb_in, q_out)
    except (CurveError, OSError) as e:
        raise PlotError(f"{run_dir}: {e}")
    fig, ax = figure(3.6, 3.6)
    ax.plot(q_in, qb_out, color="C0", label="QB against Q (right inverter)")
    ax.plot(q_out, qb_in, color="C1", label="Q against QB (left inverter)")
    for side, x0, y0 in (upper, lower):
        ax.add_patch(Rectangle((x0, y0), side, side, fill=False, ls="--", color="0.3"))
        ax.text(x0 + side / 2, y0 + side / 2, f"{side * 1e3:.0f} mV", ha="center", va="center",
                fontsize=8)
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_aspect("equal")
    ax.legend(fontsize=6, loc="upper right")
    ax.set_title(f"Hold butterfly: margin {min(upper[0], lower[0]) * 1e3:.0f} mV", fontsize=9)
    save(fig, out, source)


def main(argv):
    return common.main(draw, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
