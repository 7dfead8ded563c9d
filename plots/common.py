"""What the plot modules share: a small figure, the run's name in its caption, and saving."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import cell  # noqa: E402


class PlotError(Exception):
    """A run folder or table that a plot cannot be drawn from."""


def figure(width=4.8, height=3.4, ncols=1):
    """A figure and its axes (a tuple of ncols axes when ncols > 1)."""
    fig, ax = plt.subplots(1, ncols, figsize=(width, height), dpi=110)
    return fig, (tuple(ax) if ncols > 1 else ax)


def load_params(path):
    """The cell model's parameters from a run's model_params.json."""
    try:
        return cell.Params.load(path)
    except (OSError, ValueError, KeyError) as e:
        raise PlotError(f"{path}: {e}")


def save(fig, out, source):
    """Save a PNG whose footer names the run it was drawn from."""
    fig.text(0.01, 0.01, source, fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def main(draw, argv, doc):
    """Run a plot module's draw(*args) from its command line (its usage is the line of its
    docstring doc that starts 'python3 -m'); 2 on a wrong count of arguments, 1 with a message on
    a run that a plot cannot be drawn from."""
    if len(argv) != draw.__code__.co_argcount + 1:
        usage = [ln.strip() for ln in doc.splitlines() if ln.strip().startswith("python3 -m")]
        print(f"usage: {usage[0] if usage else argv[0]}", file=sys.stderr)
        return 2
    try:
        draw(*argv[1:])
    except PlotError as e:
        print(f"{argv[0]}: {e}", file=sys.stderr)
        return 1
    return 0
