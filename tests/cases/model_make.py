#!/usr/bin/env python3
"""Type out the test cases for model/fit.py and model/spread.py.

Usage: python3 tests/cases/model_make.py   (from the project root; rewrites the files below)

  model_iread_ok.log       ngspice output of benches/model_iread.sp for three points, as ngspice
                           prints it (tags by echo, values by print)
  model_iread_nan.log      the same with the second point's current printed as nan
  model_iread_short.log    the same with the third point's block cut off (a run that stopped)
  spread_ok/               three samples of the iread bench (ss_sample_N/run.log): 20, 22, 18 uA
  spread_nan/              two samples, one printing nan
  spread_twice/            two samples, one printing iread_ua twice
  spread_nolog/            two sample folders, one without run.log
"""
import os
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))

HEAD = """Note: No compatibility mode selected!
Circuit: * model_iread: read current of dactyl_bitcell against RD's and RA's threshold shifts.
"""


def block(i, value):
    return (f"Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
            f"Using KLU as Direct Linear Solver\nNo. of Data Rows : 1\n@@ r{i}\n"
            f"i(vrbl) = {value}\n")


def write(name, text):
    with open(os.path.join(HERE, name), "w") as f:
        f.write(text)


def samples(name, values):
    top = os.path.join(HERE, name)
    shutil.rmtree(top, ignore_errors=True)
    for k, v in enumerate(values, 1):
        d = os.path.join(top, f"ss_sample_{k}")
        os.makedirs(d)
        if v is None:      # a sample whose run left no log (a deck, so that git keeps the folder)
            open(os.path.join(d, "run.sp"), "w").write("* iread\n.end\n")
            continue
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write("Circuit: * iread\nNo. of Data Rows : 1\n")
            for line in v:
                f.write(f"iread_ua = {line}\n")


def main():
    currents = ["-2.0446e-05", "-1.5700e-05", "-2.6200e-05"]
    write("model_iread_ok.log", HEAD + "".join(block(i, c) for i, c in enumerate(currents)))
    write("model_iread_nan.log", HEAD + block(0, currents[0]) + block(1, "nan") + block(2, currents[2]))
    write("model_iread_short.log", HEAD + block(0, currents[0]) + block(1, currents[1]))
    samples("spread_ok", [["2.0e+01"], ["2.2e+01"], ["1.8e+01"]])
    samples("spread_nan", [["2.0e+01"], ["nan"]])
    samples("spread_twice", [["2.0e+01"], ["2.0e+01", "2.1e+01"]])
    samples("spread_nolog", [["2.0e+01"], None])


if __name__ == "__main__":
    main()
