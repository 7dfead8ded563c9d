"""The datasheet's curves (docs/plots/*.png), each drawn by matplotlib from a sign-off run's
folder; `make plots` makes the runs and calls each module (python3 -m plots.NAME RUN OUT.png)."""
