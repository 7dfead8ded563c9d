"""dactyl's cell model (cell.py), its fit from transistor runs (fit.py) and the fit bench (bench.py)."""
