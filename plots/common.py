"""What the plot modules share: a small figure, the run's name in its caption, and saving."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class PlotError(Exception):
    """A run folder or table that a plot cannot be drawn from."""


def figure(width=4.8, height=3.4, ncols=1):
    """A figure and its axes (a tuple of ncols axes when ncols > 1)."""
    fig, ax = plt.subplots(1, ncols, figsize=(width, height), dpi=110)
    return fig, (tuple(ax) if ncols > 1 else ax)


def save(fig, out, source):
    """Save a PNG whose footer names the run it was drawn from."""
    fig.text(0.01, 0.01, source, fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    plt.close(fig)
