"""Device ratings held in a bench: the largest stress on every kit device of the circuit.

Reads the run's deck (run.sp) and the cells that signoff wrote beside it (cells.spice), expands
the hierarchy under each instance of a project cell, and holds every kit device against the
node voltages that the deck saved in its raw file (every node: `save all`, `write BENCH.raw`).
Printed, one 'name = number' a line (V):

  vgs_thick_max  largest |Vgs| on a g5v0d10v5 device, the source being the terminal that acts as
                 one (the lower for an NMOS, the higher for a PMOS) (rating 5.5 V)
  vgd_thick_max  largest |Vgd| on a g5v0d10v5 device, from the gate to the other terminal
                 (its drain-extended rating, 10.5 V)
  vds_thick_max  largest |Vds|, |Vdb| or |Vsb| on a g5v0d10v5 device (rating 10.5 V)
  vthin_max      largest voltage between any two terminals of a 1.8 V device (rating 1.98 V)
  vfwd_max       largest forward bias of a MOS source or drain junction or a well diode
                 (none may conduct: a figure near 0 or negative is what a sound design shows)
  vmim_max       largest voltage between the plates of a cap_mim_m3_1 (rating 5.0 V)

The worst device of each is written to standard error, which signoff keeps in run.log.
A missing file, an unread line, a device whose node was not saved, or a circuit with no device
of some kind is an error (exit 1), never a zero.
"""
import os
import re
import sys

import numpy as np

from rawfile import BadInput, read_raw

THICK = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5$", re.I)
THIN = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.I)
WELL_DIODE = re.compile(r"sky130_fd_pr__model__parasitic__diode_\w+$", re.I)
KIT = re.compile(r"sky130_fd_pr__\w+$", re.I)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    out = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BadInput(f"a continuation with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [line.lower() for line in out]


def read_netlist(*texts):
    """({subckt: (ports, [(name, nodes, model)])}, [top-level instances])."""
    subckts, top, inside, in_control = {}, [], None, False
    for line in logical_lines("\n".join(texts)):
        words = line.split()
        first = words[0]
        if first == ".control":
            in_control = True
        elif first == ".endc":
            in_control = False
        elif in_control:
            continue
        elif first == ".subckt":
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            inside = words[1]
            subckts[inside] = (ports, [])
        elif first == ".ends":
            inside = None
        elif first[0] == "x":
            nodes = [w for w in words[1:] if "=" not in w and w != "params:"]
            if len(nodes) < 2:
                raise BadInput(f"an instance with no model: {line!r}")
            entry = (first, nodes[:-1], nodes[-1])
            (subckts[inside][1] if inside else top).append(entry)
    return subckts, top


def devices(subckts, top, cells):
    """[(path, model, {terminal: flat node})] for every kit device under the project's cells."""
    found = []

    def expand(prefix, model, nodes, path):
        if model not in subckts:
            raise BadInput(f"{path}: no subcircuit {model}")
        ports, body = subckts[model]
        if len(ports) != len(nodes):
            raise BadInput(f"{path} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
        names = dict(zip(ports, nodes))
        for name, inner, sub in body:
            flat = [names.get(n, n if n in ("0", "gnd") else f"{prefix}.{n}") for n in inner]
            here = f"{prefix}.{name}"
            if KIT.match(sub):
                found.append((here, sub, flat))
            elif sub in subckts:
                expand(here, sub, flat, here)
            else:
                raise BadInput(f"{here}: no subcircuit {sub}")

    def walk(name, nodes, model):
        if model in cells:
            expand(name, model, nodes, name)
        elif model in subckts:  # a level above the cells, such as the top
            ports, body = subckts[model]
            names = dict(zip(ports, nodes))
            for inner_name, inner, sub in body:
                walk(f"{name}.{inner_name}", [names.get(n, n if n in ("0", "gnd") else f"{name}.{n}") for n in inner], sub)

    for name, nodes, model in top:
        walk(name, nodes, model)
    return found


def voltage(raw, node):
    if node in ("0", "gnd"):
        return np.zeros_like(raw["time"])
    try:
        return raw[f"v({node})"]
    except KeyError:
        raise BadInput(f"node {node} was not saved") from None


def stresses(found, raw):
    """{figure: (value, worst device)}."""
    worst = {name: (-np.inf, "") for name in ("vgs_thick_max", "vgd_thick_max", "vds_thick_max", "vthin_max", "vfwd_max", "vmim_max")}

    def keep(figure, value, path):
        value = float(np.max(value))
        if value > worst[figure][0]:
            worst[figure] = (value, path)

    for path, model, nodes in found:
        if THICK.match(model) or THIN.match(model):
            d, g, s, b = (voltage(raw, n) for n in nodes[:4])
            nmos = (THICK.match(model) or THIN.match(model))[1] == "n"
            if nmos:
                keep("vfwd_max", np.maximum(b - d, b - s), path)
                source, drain = np.minimum(d, s), np.maximum(d, s)
            else:
                keep("vfwd_max", np.maximum(d - b, s - b), path)
                source, drain = np.maximum(d, s), np.minimum(d, s)
            if THICK.match(model):
                keep("vgs_thick_max", np.abs(g - source), path)
                keep("vgd_thick_max", np.abs(g - drain), path)
                keep("vds_thick_max", np.maximum.reduce([np.abs(d - s), np.abs(d - b), np.abs(s - b)]), path)
            else:
                pairs = [np.abs(x - y) for i, x in enumerate((d, g, s, b)) for y in (d, g, s, b)[i + 1:]]
                keep("vthin_max", np.maximum.reduce(pairs), path)
        elif MIM.match(model):
            keep("vmim_max", np.abs(voltage(raw, nodes[0]) - voltage(raw, nodes[1])), path)
        elif WELL_DIODE.match(model):
            keep("vfwd_max", voltage(raw, nodes[0]) - voltage(raw, nodes[1]), path)
    return worst


def main(folder, bench):
    try:
        with open(os.path.join(folder, "run.sp")) as deck, open(os.path.join(folder, "cells.spice")) as cells:
            deck_text, cells_text = deck.read(), cells.read()
        subckts, top = read_netlist(cells_text, deck_text)
        names = set(re.findall(r"(?im)^\.subckt\s+(\S+)", cells_text))
        found = devices(subckts, top, {name.lower() for name in names})
        if not found:
            raise BadInput("no kit device under the bench's cells")
        worst = stresses(found, read_raw(os.path.join(folder, f"{bench}.raw")))
    except (BadInput, OSError) as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    for figure, (value, path) in worst.items():
        if np.isfinite(value):
            print(f"{figure} = {value:.4g}")
            print(f"stress.py: {figure} worst at {path}", file=sys.stderr)
        else:
            print(f"stress.py: {figure}: the circuit has no device of that kind", file=sys.stderr)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: stress.py BENCH (reads $SIGNOFF_DIR/run.sp, cells.spice and BENCH.raw)", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1]))
