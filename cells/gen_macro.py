#!/usr/bin/env python3
"""Type out cells/dactyl_macro.sp, the dactyl top level (16 words x 16 bits).

Usage: python3 cells/gen_macro.py OUTPUT

The macro is regular: one control block, one row decoder (with the word lines' retention clamps on
SLP), one array, 16 instances of each column slice (precharge, write driver, sense) and the replica
read column. The periphery's wires across the columns (PCHB, WDEN, RCLK, SLPC, QLE, QLEN) are
estimated loads, always present, each as
long as the drawn array is wide (its width from the layout script's own constants). The array's own lines (bit-lines and word lines) carry
estimated loads behind the parameter wire_array: 0, since the array is drawn and simulated from its
extracted netlist, which holds their capacitance; 1 puts the estimates back for a study of the
schematic array alone (signoff sim --schematic with -D or .param). A bad argument is
refused with a message and nothing is written.

The file holds two subcircuits typed from one body: dactyl_macro, the product, with its supply
pins VDDA and VDD, and dactyl_macro_split, the same circuit with each block's supply on a pin of
its own (SPLIT below), which only the leakage bench uses to print the idle current block by block
(design review R10).
"""
import os
import re
import sys

BITS = 16
WORDS = 16
# Estimated wire loads (architecture section 3): 0.2 fF/um of Metal2/Metal3 wire.
# Bit-lines run over 16 cell pitches of about 2.8 um; word lines over 16 cell widths of about 4.4 um.
C_BITLINE_F = 16 * 2.8 * 0.2e-15      # 8.96 fF per RBL, WBL, WBLB
C_WORDLINE_F = 16 * 4.4 * 0.2e-15     # 14.08 fF per WWL, RWL
LAYOUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout",
                      "dactyl_array.tcl")


def array_width_um(path=LAYOUT):
    """The drawn array's width: COLS bit cells of W and a tie column of WT before every tie_every
    columns and after the last (the layout script's own constants)."""
    with open(path) as f:
        text = f.read()
    k = {}
    for name in ("W", "WT", "COLS", "tie_every"):
        m = re.search(rf"^set {name}\s+([0-9.]+)", text, re.M)
        if not m:
            raise ValueError(f"{path}: no 'set {name}'")
        k[name] = float(m.group(1))
    cols, every = int(k["COLS"]), int(k["tie_every"])
    if cols != BITS or every < 1:
        raise ValueError(f"{path}: {cols} columns, ties every {every}")
    return cols * k["W"] + (-(-cols // every) + 1) * k["WT"]


# Control wires across the columns (PCHB, WDEN, RCLK, SLPC, QLE, QLEN): the drawn array's width
# (95.24 um).
C_COLBUS_F = round(array_width_um() * 0.2e-15, 19)
# The replica read word line: a read word line's wire as the drawn array's extraction gives it.
C_RWL_WIRE_F = 24.1e-15


def ports():
    return (["CLK", "RST_N", "CE", "WE"] + [f"A{i}" for i in range(4)]
            + [f"D{i}" for i in range(BITS)] + [f"Q{i}" for i in range(BITS)]
            + ["SLP", "VDDA", "VDD", "VSS"])


def wrap(words, lead):
    lines, line = [], lead
    for w in words:
        if len(line) + len(w) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + w
    lines.append(line)
    return lines


# dactyl_macro_split's supply pins: (pin, the product's pin it stands for, what it feeds)
SPLIT = (("VDDA_ARR", "VDDA", "the array"),
         ("VDDA_PRE", "VDDA", "the precharge and restore devices"),
         ("VDDA_SA", "VDDA", "the senses' and the replica column's front ends (skewed inverter, keeper)"),
         ("VDDA_SLP", "VDDA", "the buffer of the word lines' retention clamps (SLP)"),
         ("VDD_CTRL", "VDD", "the control logic"),
         ("VDD_DEC", "VDD", "the row decoder with its word-line drivers and dummy row"),
         ("VDD_SA", "VDD", "the senses' output stages and the replica's enable drivers"),
         ("VDD_WD", "VDD", "the write drivers"))


def body(name, sup):
    """The macro's subcircuit NAME; sup maps ARR, PRE, SAA, SLP, CTRL, DEC, SA, WD to supply nets."""
    out = []
    supplies = list(dict.fromkeys(sup[k] for k in ("ARR", "PRE", "SAA", "SLP", "CTRL", "DEC", "SA",
                                                   "WD")))
    pins = ports()[:-3] + supplies + ["VSS"]
    out += wrap(pins + ["params:", "wire_array=0"], f".subckt {name}")
    al = " ".join(f"AL{i}" for i in range(4))
    dl = [f"DL{i}" for i in range(BITS)]
    out.append("* control: input latches open on LOPEN, clock gates, WSEL")
    out += wrap(["CLK", "LOPEN", "RST_N", "CE", "WE"] + [f"A{i}" for i in range(4)]
                + [f"D{i}" for i in range(BITS)] + al.split() + dl
                + ["WCLK", "RCLK", "WSEL", sup["CTRL"], "VSS", "dactyl_ctrl"], "Xctrl")
    out.append("* row decoder, word-line drivers and the dummy row (PCHB, LOPEN, WDEN); the word lines'")
    out.append("* retention clamps on SLP, buffered on VDDA")
    out += wrap(al.split() + ["CLK", "WCLK", "RCLK", "WSEL"] + [f"WWL{r}" for r in range(WORDS)]
                + [f"RWL{r}" for r in range(WORDS)] + ["RWLR", "PCHB", "LOPEN", "WDEN", "SLP", "SLPC",
                                                       sup["SLP"], sup["DEC"], "VSS", "dactyl_rowdec"],
                "Xdec")
    out.append("* the 16 x 16 bitcell array on VDDA")
    out += wrap([f"WBL{c}" for c in range(BITS)] + [f"WBLB{c}" for c in range(BITS)]
                + [f"RBL{c}" for c in range(BITS)] + [f"WWL{r}" for r in range(WORDS)]
                + [f"RWL{r}" for r in range(WORDS)] + [sup["ARR"], "VSS", "dactyl_array"], "Xarr")
    out.append("* column slices, one instance per bit (no m=)")
    for c in range(BITS):
        out.append(f"Xpre{c} PCHB SLPC RBL{c} WBL{c} WBLB{c} {sup['PRE']} dactyl_precharge")
    for c in range(BITS):
        out.append(f"Xwd{c} DL{c} WDEN WBL{c} WBLB{c} {sup['WD']} VSS dactyl_wdrv")
    for c in range(BITS):
        out.append(f"Xsa{c} RBL{c} QLE QLEN Q{c} {sup['SAA']} {sup['SA']} VSS dactyl_sense")
    out.append("* the replica read column beside column 15: QLE and QLEN, the output stages' enables")
    out.append(f"Xrep RWLR PCHB RCLK QLE QLEN {sup['SAA']} {sup['SA']} VSS dactyl_replica")
    out.append("* estimated wire loads (0.2 fF/um) of the array's own lines, behind wire_array (0: the")
    out.append("* extracted array holds them), and of the periphery's lines across the columns")
    for c in range(BITS):
        for net in ("RBL", "WBL", "WBLB"):
            out.append(f"Cw_{net.lower()}{c} {net}{c} VSS {{wire_array*{C_BITLINE_F:.4g}}}")
    for r in range(WORDS):
        for net in ("WWL", "RWL"):
            out.append(f"Cw_{net.lower()}{r} {net}{r} VSS {{wire_array*{C_WORDLINE_F:.4g}}}")
    for net in ("PCHB", "WDEN", "RCLK", "SLPC", "QLE", "QLEN"):
        out.append(f"Cw_{net.lower()} {net} VSS {C_COLBUS_F:.4g}")
    out.append("* the replica read word line, across the array as a read word line (its extracted wire)")
    out.append(f"Cw_rwlr RWLR VSS {C_RWL_WIRE_F:.4g}")
    out.append(f".ends {name}")
    return out


def netlist():
    out = [
        "* dactyl_macro: 16 x 16-bit 8T SRAM macro, top level.",
        "* GENERATED by cells/gen_macro.py (python3 cells/gen_macro.py cells/dactyl_macro.sp); do not",
        "* edit by hand. Blocks: dactyl_ctrl (kit standard cells, build/ctrl/dactyl_ctrl.sp from the RTL),",
        "* dactyl_rowdec, dactyl_array (cells/dactyl_array.sp), 16 x dactyl_precharge, dactyl_wdrv and",
        "* dactyl_sense, and dactyl_replica. VDDA feeds the array, the precharge/restore devices, the",
        "* senses' and the replica's front ends and the buffer of the word lines' retention clamps",
        "* (SLP); VDD all the rest.",
        "* Leaf cells (bitcell, rowdec, column slices) come from the sign-off's cell list; benches",
        "* .include this file and build/ctrl/dactyl_ctrl.sp.",
        ".include cells/dactyl_array.sp",
    ]
    out += body("dactyl_macro", {"ARR": "VDDA", "PRE": "VDDA", "SAA": "VDDA", "SLP": "VDDA", "CTRL": "VDD",
                                 "DEC": "VDD", "SA": "VDD", "WD": "VDD"})
    out.append("")
    out.append("* dactyl_macro_split: the same circuit with each block's supply on its own pin, for the")
    out.append("* leakage bench's breakdown (design review R10); not a view for users.")
    for pin, of, what in SPLIT:
        out.append(f"*   {pin:9s} ({of}) {what}")
    out += body("dactyl_macro_split", {"ARR": "VDDA_ARR", "PRE": "VDDA_PRE", "SAA": "VDDA_SA",
                                       "SLP": "VDDA_SLP",
                                       "CTRL": "VDD_CTRL", "DEC": "VDD_DEC", "SA": "VDD_SA",
                                       "WD": "VDD_WD"})
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 1 or not argv[0].endswith(".sp"):
        sys.stderr.write("usage: python3 cells/gen_macro.py OUTPUT.sp\n")
        return 2
    text = netlist()
    try:
        with open(argv[0], "w") as f:
            f.write(text)
    except OSError as e:
        sys.stderr.write(f"gen_macro: cannot write {argv[0]}: {e}\n")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
