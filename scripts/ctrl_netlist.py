#!/usr/bin/env python3
"""Type out the dactyl control logic as a SPICE subcircuit of kit standard-cell instances.

Usage: python3 scripts/ctrl_netlist.py build/ctrl/dactyl_ctrl.json build/ctrl/dactyl_ctrl.sp

Reads the Yosys JSON that rtl/synth_ctrl.tcl writes (module dactyl_ctrl, mapped to sg13g2 cells) and
writes

    .subckt dactyl_ctrl CLK LOPEN RST_N CE WE A0..A3 D0..D15 AL0..AL3 DL0..DL15 WCLK RCLK WSEL VDD VSS

with one X instance a cell, its pins in the order of the cell's .subckt line in the kit's
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, VDD and VSS on the supply
pins, and each constant through a sg13g2_tiehi or sg13g2_tielo instance. It refuses, with a message
and without writing anything, a missing or garbled JSON, a JSON without module dactyl_ctrl, ports
other than the ones above, a cell the kit's SPICE lacks, a cell pin or port left unconnected, two
ports on one net, and an output path that is a directory or lies in no directory.
"""
import json
import os
import re
import sys

MODULE = "dactyl_ctrl"
# The subcircuit's ports, in order: (name, direction, width); a bus expands to NAME0..NAME<w-1>.
PORTS = [
    ("CLK", "input", 1), ("LOPEN", "input", 1), ("RST_N", "input", 1), ("CE", "input", 1),
    ("WE", "input", 1), ("A", "input", 4), ("D", "input", 16), ("AL", "output", 4),
    ("DL", "output", 16), ("WCLK", "output", 1), ("RCLK", "output", 1), ("WSEL", "output", 1),
]
SUPPLIES = ("VDD", "VSS")
TIE = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class Refused(Exception):
    """A bad argument or input: reported, nothing written."""


def kit_pins(path):
    """{cell: [pins]} from the .subckt lines of the kit's SPICE (continuation lines joined)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise Refused(f"cannot read the kit's standard-cell SPICE {path}: {e.strerror}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise Refused(f"no .subckt lines in {path}")
    return cells


def port_bit_nets(ports):
    """THE bit-to-net mapping. {bit: net} for the module's ports.

    Yosys lists a port's bits least significant first: bits[i] is HDL index offset + i (or
    offset + width - 1 - i for a range declared [lo:hi], 'upto'). HDL index n of bus NAME is net
    NAME<n>, so AL[0] is AL0; a one-bit port is its own name. Constant bits ("0", "1") are returned
    apart as [(net, constant)].
    """
    nets, consts = {}, []
    for name, _direction, width in PORTS:
        p = ports[name]
        bits = p["bits"]
        offset = int(p.get("offset", 0))
        upto = bool(p.get("upto", 0))
        for i, bit in enumerate(bits):
            index = offset + (width - 1 - i if upto else i)
            net = name if width == 1 else f"{name}{index}"
            if isinstance(bit, str):
                consts.append((net, bit))
            elif bit in nets:
                raise Refused(f"ports {nets[bit]} and {net} are one net: a subcircuit cannot join "
                              "two ports without a cell")
            else:
                nets[bit] = net
    return nets, consts


def port_order():
    out = []
    for name, _direction, width in PORTS:
        out += [name] if width == 1 else [f"{name}{i}" for i in range(width)]
    return out + list(SUPPLIES)


def check_ports(module):
    ports = module.get("ports")
    if not isinstance(ports, dict):
        raise Refused(f"module {MODULE} has no ports")
    want = {n: (d, w) for n, d, w in PORTS}
    missing = sorted(set(want) - set(ports))
    extra = sorted(set(ports) - set(want))
    if missing or extra:
        raise Refused(f"module {MODULE} ports differ from the subcircuit's: missing {missing}, "
                      f"extra {extra}")
    for name, (direction, width) in want.items():
        p = ports[name]
        if not isinstance(p, dict) or not isinstance(p.get("bits"), list):
            raise Refused(f"port {name}: no bit list")
        if p.get("direction") != direction or len(p["bits"]) != width:
            raise Refused(f"port {name}: {p.get('direction')} of {len(p['bits'])} bits, want "
                          f"{direction} of {width}")
        for bit in p["bits"]:
            if not (isinstance(bit, int) or bit in TIE):
                raise Refused(f"port {name}: bit {bit!r} is neither a net nor a constant 0/1")
    return ports


def safe(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def netlist(doc, kit, json_path, kit_path):
    if not isinstance(doc, dict) or not isinstance(doc.get("modules"), dict):
        raise Refused(f"{json_path}: not a Yosys JSON netlist (no modules)")
    module = doc["modules"].get(MODULE)
    if not isinstance(module, dict):
        raise Refused(f"{json_path}: no module {MODULE}")
    ports = check_ports(module)
    nets, port_consts = port_bit_nets(ports)

    # internal nets: n_<name> for named Yosys nets, n_<bit> for the rest
    taken = {n.lower() for n in port_order()}
    for name, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name") or len(info.get("bits", [])) != 1:
            continue
        bit = info["bits"][0]
        cand = "n_" + safe(name)
        if isinstance(bit, int) and bit not in nets and cand.lower() not in taken:
            nets[bit] = cand
            taken.add(cand.lower())

    def net_of(bit):
        if isinstance(bit, str):
            if bit not in TIE:
                raise Refused(f"undefined bit {bit!r} in the netlist")
            return {"1": "tie_hi", "0": "tie_lo"}[bit]
        if bit not in nets:
            nets[bit] = f"n_{bit}"
        return nets[bit]

    cells = module.get("cells", {})
    if not isinstance(cells, dict) or not cells:
        raise Refused(f"module {MODULE} has no cells")
    lines, used, names, consts = [], set(), set(), set()
    for i, (cname, cell) in enumerate(cells.items()):
        ctype = cell.get("type")
        if ctype not in kit:
            raise Refused(f"cell {cname}: type {ctype!r} is not in the kit's SPICE {kit_path}")
        conns = cell.get("connections", {})
        pins = kit[ctype]
        extra = sorted(set(conns) - set(pins))
        if extra:
            raise Refused(f"cell {cname} ({ctype}): pins {extra} are not on the kit cell")
        words = []
        for pin in pins:
            if pin in SUPPLIES:
                words.append(pin)
                continue
            bits = conns.get(pin)
            if not bits:
                raise Refused(f"cell {cname} ({ctype}): pin {pin} is unconnected")
            if len(bits) != 1:
                raise Refused(f"cell {cname} ({ctype}): pin {pin} has {len(bits)} bits")
            if isinstance(bits[0], str):
                consts.add(bits[0])
            else:
                used.add(bits[0])
            words.append(net_of(bits[0]))
        inst = "X" + (safe(cname) if not cell.get("hide_name") else f"c{i}")
        if inst.lower() in names:
            inst = f"Xc{i}"
        names.add(inst.lower())
        lines.append(f"{inst} {' '.join(words)} {ctype}")

    port_bits = {bit for bit, net in nets.items() if not net.startswith("n_")}
    unconnected = sorted(nets[b] for b in port_bits - used)
    if unconnected:
        raise Refused(f"ports {' '.join(unconnected)} are unconnected: no cell pin is on them")

    # constants: one tie cell a level for the cell pins, one more for each constant port bit
    ties = []
    for level in sorted(consts):
        ties.append((f"Xtie_{net_of(level)[4:]}", net_of(level), level))
    for net, level in port_consts:
        ties.append((f"Xtie_{net}", net, level))
    tie_lines = []
    for inst, net, level in ties:
        cell, pin = TIE[level]
        if kit.get(cell) != [pin, "VDD", "VSS"]:
            raise Refused(f"kit cell {cell} is missing or does not have pins {pin} VDD VSS")
        tie_lines.append(f"{inst} {net} VDD VSS {cell}")

    head = [
        f"* {MODULE}: the dactyl control logic as kit standard-cell instances.",
        f"* GENERATED by scripts/ctrl_netlist.py from {json_path} (Yosys, rtl/synth_ctrl.tcl",
        "* on rtl/dactyl_ctrl.sv); do not edit by hand. Pin orders from the kit's",
        f"* {kit_path}.",
    ]
    sub = wrap(port_order(), f".subckt {MODULE}")
    return "\n".join(head + sub + lines + tie_lines + [f".ends {MODULE}"]) + "\n"


def wrap(words, lead):
    out, line = [], lead
    for w in words:
        if len(line) + len(w) + 1 > 100:
            out.append(line)
            line = "+"
        line += " " + w
    out.append(line)
    return out


def main(argv):
    try:
        if len(argv) != 2:
            raise Refused("usage: python3 scripts/ctrl_netlist.py IN.json OUT.sp")
        json_path, out_path = argv
        if os.path.isdir(out_path):
            raise Refused(f"output {out_path} is a directory")
        parent = os.path.dirname(os.path.abspath(out_path))
        if not os.path.isdir(parent):
            raise Refused(f"output directory {parent} does not exist")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise Refused("PDK_ROOT is not set: the kit's cell SPICE gives the pin orders")
        kit_path = os.path.join(root, KIT_SPICE)
        kit = kit_pins(kit_path)
        try:
            with open(json_path) as f:
                doc = json.load(f)
        except OSError as e:
            raise Refused(f"cannot read {json_path}: {e.strerror}")
        except ValueError as e:
            raise Refused(f"{json_path} is not valid JSON: {e}")
        text = netlist(doc, kit, json_path, kit_path)
    except Refused as e:
        sys.stderr.write(f"ctrl_netlist: {e}\n")
        return 2
    with open(out_path, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
