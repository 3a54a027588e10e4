"""Device ratings of the tdis bench: stress.py's figures, with the wells that tdis draws.

Reads the run's deck (run.sp), the cells beside it (cells.spice) and tdis.raw (every node of the
whole transient: enable from 0 V, rails up to +-6 V, ramp), and prints what stress.py prints
over every kit device under the bench's cells (tdis and the reservoirs), with vfwd_max taken
also over the well junctions that no device instance carries:

  - the n-well of every PMOS to the p-substrate (AVSS, node 0 of the bench): forward when the
    well's node is below the substrate;
  - tdis's isolated p-well (the VTI2 output, its diodes, the GB pull-down and RH2, body VTI2) to
    its deep n-well on AVSS: forward when VTI2 is above AVSS;
  - the twin junction on VTI1 (a p-well on AVSS in a deep n-well on VTI1, and that deep n-well
    to the substrate): forward when VTI1 is below AVSS.

In tdis.spice these junctions are capacitance estimates (the kit's pw2dn model misbehaves in
this ngspice), so their bias is read here from their nodes. An NMOS whose body is neither the
substrate nor a p-well named here is an error, never a zero.
Printed, one 'name = number' a line (V): vfwd_max, vmim_max, vgs_thick_max, vgd_thick_max,
vds_thick_max (ratings: no forward junction, 5.0 V, 5.5 V, 10.5 V, 10.5 V).
"""
import os
import re
import sys

import numpy as np

from rawfile import BadInput, read_raw
import stress

PMOS = re.compile(r"sky130_fd_pr__pfet_", re.I)
NMOS = re.compile(r"sky130_fd_pr__nfet_", re.I)
SUBSTRATE = "0"


def tdis_wells(top, subckts):
    """[(what, anode, cathode)] for each tdis instance at the bench's top level."""
    ports = subckts["tdis"][0]
    found = []
    for name, nodes, model in top:
        if model != "tdis":
            continue
        node = dict(zip(ports, nodes))
        vti1, vti2, avss = node["vti1"], node["vti2"], node["avss"]
        found += [
            (f"{name} p-well (VTI2) to its deep n-well (AVSS)", vti2, avss),
            (f"{name} twin p-well (AVSS) to its deep n-well (VTI1)", avss, vti1),
            (f"{name} twin deep n-well (VTI1) to the substrate", SUBSTRATE, vti1),
        ]
    if not found:
        raise BadInput("no tdis instance at the bench's top level")
    return found, {vti2}


def main(folder, bench):
    try:
        with open(os.path.join(folder, "run.sp")) as deck, open(os.path.join(folder, "cells.spice")) as cells:
            deck_text, cells_text = deck.read(), cells.read()
        subckts, top = stress.read_netlist(cells_text, deck_text)
        names = set(re.findall(r"(?im)^\.subckt\s+(\S+)", cells_text))
        found = stress.devices(subckts, top, {name.lower() for name in names})
        if not found:
            raise BadInput("no kit device under the bench's cells")
        raw = read_raw(os.path.join(folder, f"{bench}.raw"))
        worst = stress.stresses(found, raw)
        wells, pwells = tdis_wells(top, subckts)
        for path, model, nodes in found:
            if PMOS.match(model):
                wells.append((f"{path} n-well to the substrate", SUBSTRATE, nodes[3]))
            elif NMOS.match(model) and nodes[3] != SUBSTRATE and nodes[3] not in pwells:
                raise BadInput(f"{path}: body {nodes[3]} is neither the substrate nor a known p-well")
        for what, anode, cathode in wells:
            value = float(np.max(stress.voltage(raw, anode) - stress.voltage(raw, cathode)))
            if value > worst["vfwd_max"][0]:
                worst["vfwd_max"] = (value, what)
    except (BadInput, OSError, KeyError) as error:
        print(f"tdisstress.py: {error}", file=sys.stderr)
        return 1
    for figure in ("vfwd_max", "vmim_max", "vgs_thick_max", "vgd_thick_max", "vds_thick_max"):
        value, path = worst[figure]
        if not np.isfinite(value):
            print(f"tdisstress.py: {figure}: the circuit has no device of that kind", file=sys.stderr)
            return 1
        print(f"{figure} = {value:.4g}")
        print(f"tdisstress.py: {figure} worst at {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: tdisstress.py BENCH (reads $SIGNOFF_DIR/run.sp, cells.spice and BENCH.raw)", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1]))
