"""Reading device sizes out of the project's netlist text, for tests that hold a bench's typed-out
loads to the cell they stand for."""
import re


def device_size(text, name):
    """(w, l) in um of the device line that starts with NAME; fails the test when there is none."""
    m = re.search(rf"^{name}\s.*?\sw=([\d.]+)u\s+l=([\d.]+)u", text, re.M)
    assert m, f"{name} not found"
    return float(m.group(1)), float(m.group(2))
