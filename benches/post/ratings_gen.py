"""Writes the device-ratings include of a bench: ngspice computes the ratings from the run's node voltages.

    python3 benches/post/ratings_gen.py benches/cycle.sp benches/cycle_ratings.inc   (make ratings)

Reads the bench deck for the instance of the circuit (an X line whose subcircuit is one of the
project's), the project's subcircuits (spice/*.spice) and the kit's standard cells
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice), expands the whole
hierarchy down to the kit's devices, and writes an include file (after the deck's .endc) that holds:

- .save lines for every node that a rating reads, so the run keeps those voltages at every time
  point in memory (nothing is added to the circuit, and nothing of them is written to a file);
- a .control section, run after the deck's own, that takes each device's stress over the whole run
  from those vectors (the largest of each term over the time points, compared term by term) and
  prints, one 'name = number' a line (V, largest over the run):

  vgs_thick_max  |Vgs| on a g5v0d10v5 device, the source being the terminal that acts as one (the
                 lower for an NMOS, the higher for a PMOS) (rating 5.5 V)
  vgd_thick_max  |Vgd| on a g5v0d10v5 device, from the gate to the other terminal (10.5 V)
  vds_thick_max  |Vds|, |Vdb| or |Vsb| on a g5v0d10v5 device (10.5 V)
  vthin_max      voltage between any two terminals of a 1.8 V device, the kit cells' included
                 (1.98 V)
  vmim_max       voltage between the plates of a cap_mim_m3_1 (5.0 V)
  vfwd_max       forward bias of a junction: MOS source or drain to body, n-well (PMOS body) to
                 substrate, isolated p-well (an NMOS body other than the substrate) to its deep
                 n-well, deep n-well to substrate, a kit diode (a sound design reads 0 or below)

  and, not as a figure, the chunk (block and devices) that held the worst of each kind.

The substrate is the node on the circuit's AVSS port. Each leaf states its deep n-wells in the
netlist itself, one comment line a deep n-well (or more lines for the same one), inside its .subckt:

    * @dnw VREF : t1 t2 t3        the p-wells on nodes t1, t2 and t3 sit in one deep n-well on VREF

(node names of the cell, ports or inner nodes). Every NMOS whose body is not the substrate must
sit in a declared p-well; each declared p-well gives a p-well to deep n-well junction, and each
deep n-well its junction to the substrate, whether or not a device sits in it (a dummy well
drawn for its capacitance is declared the same way). Node names are those ngspice gives
(xdut.xnp.a1); a name that is not in the circuit leaves ngspice no vector to read, an error
line ('RHS ... invalid') and no figure, never a zero.

Any subcircuit that can't be found, any kit device with no rating here, a circuit with no
instance in the deck, an isolated p-well with no deep n-well declared, or a declaration that
can't be read (its syntax, a node that is not the cell's, a p-well declared twice or in itself)
is an error (exit 1).
"""
import argparse
import glob
import os
import re
import sys

from rawfile import BadInput  # a netlist that can't be read or expanded: no include is written
from stress import logical_lines  # the same netlist reading as the benches' stress figures

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

THICK = re.compile(r"sky130_fd_pr__(?P<type>[np])fet_g5v0d10v5$")
THIN = re.compile(r"sky130_fd_pr__(special_)?(?P<type>[np])fet_01v8(_lvt|_hvt)?$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
KIT = re.compile(r"sky130_fd_pr__\w+$")

KINDS = [("vgs_thick_max", "vgs_thick"), ("vgd_thick_max", "vgd_thick"), ("vds_thick_max", "vds_thick"),
         ("vthin_max", "vthin"), ("vmim_max", "vmim"), ("vfwd_max", "vfwd")]
CHUNK = 8          # terms a chunk holds: the unit whose devices the log names for the worst

# A deep n-well declaration: '* @dnw NODE : PWELL ...' inside a .subckt (see above).
DNW_MARK = re.compile(r"^\*\s*@dnw\b", re.I)
DNW_LINE = re.compile(r"^\*\s*@dnw\s+(?P<dnw>[^\s:]+)\s*:\s*(?P<pwells>[^\s:]+(\s+[^\s:]+)*)\s*$", re.I)


def read_deep_nwells(text):
    """{subckt: [(dnw, [p-wells], line)]} from the '* @dnw' comment lines, in lower case."""
    out, inside = {}, None
    for raw in text.split("\n"):
        line = raw.strip()
        words = line.lower().split()
        if words and words[0] == ".subckt" and len(words) > 1:
            inside = words[1]
        elif words and words[0] == ".ends":
            inside = None
        elif DNW_MARK.match(line):
            found = DNW_LINE.match(line)
            if not found:
                raise BadInput(f"a deep n-well declaration that can't be read (* @dnw NODE : PWELL ...): {line!r}")
            if inside is None:
                raise BadInput(f"a deep n-well declaration outside a .subckt: {line!r}")
            out.setdefault(inside, []).append((found["dnw"].lower(), found["pwells"].lower().split(), line))
    return out


def check_deep_nwells(subckts, declared):
    """{cell: {p-well: dnw}} in the cells' own node names, after checking each declaration."""
    wells = {}
    for cell, entries in declared.items():
        if cell not in subckts:
            raise BadInput(f"a deep n-well declaration in {cell}, which is not read as a subcircuit")
        ports, body = subckts[cell]
        nodes = set(ports) | {n for _, inner, _ in body for n in inner}
        here = wells.setdefault(cell, {})
        for dnw, pwells, line in entries:
            for node in [dnw] + pwells:
                if node not in nodes:
                    raise BadInput(f"{cell}: {node} is not a node of the cell in {line!r}")
            for pw in pwells:
                if pw == dnw:
                    raise BadInput(f"{cell}: p-well {pw} declared in a deep n-well on itself in {line!r}")
                if pw in here:
                    raise BadInput(f"{cell}: p-well {pw} declared twice (deep n-wells {here[pw]} and {dnw})")
                here[pw] = dnw
    return wells


def read_netlist(text):
    """({subckt: (ports, [(name, nodes, model)])}, [top-level (name, nodes, model)]).
    X instances and D diodes only; the rest of a netlist holds no kit device."""
    subckts, top, inside, in_control = {}, [], None, False
    for line in logical_lines(text):
        words = line.split()
        first = words[0]
        if first == ".control":
            in_control = True
        elif first == ".endc":
            in_control = False
        elif in_control:
            continue
        elif first == ".subckt":
            if len(words) < 2:
                raise BadInput(f"a .subckt with no name: {line!r}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            inside = words[1]
            subckts[inside] = (ports, [])
        elif first == ".ends":
            inside = None
        elif first[0] in "xd":
            nodes = [w for w in words[1:] if "=" not in w and w != "params:"]
            if first[0] == "d":
                nodes = nodes[:3]
            if len(nodes) < 2:
                raise BadInput(f"an instance with no model: {line!r}")
            entry = (first, nodes[:-1], nodes[-1])
            (subckts[inside][1] if inside else top).append(entry)
    return subckts, top


def flatten(subckts, top, substrate_port="avss", wells=None):
    """[(path, block, model, flat nodes)] for every kit device under the deck's instances of a
    project subcircuit (and the flat node of the deep n-well its cell declares for its body, or
    None), and [(path, block, anode, cathode, cell)] for the declared wells' junctions (p-well to
    deep n-well, substrate to deep n-well). wells: {cell: {p-well: dnw}} from check_deep_nwells.
    Returns (devices, junctions, substrate node)."""
    wells = wells or {}
    devices, junctions = [], []
    substrate = None

    def expand(prefix, model, nodes, block):
        ports, body = subckts[model]
        if len(ports) != len(nodes):
            raise BadInput(f"{prefix} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
        names = dict(zip(ports, nodes))

        def flat(n):
            return names.get(n, n if n in ("0", "gnd") else f"{prefix}.{n}")

        for name, inner, sub in body:
            here = f"{prefix}.{name}"
            nodes_here = [flat(n) for n in inner]
            if KIT.match(sub):
                # the deep n-well that the cell declares for this device's body (a MOS's fourth
                # node): a well belongs to the cell that draws it, so two wells on one net (each
                # in its own deep n-well) stay apart
                dnw = wells.get(model, {}).get(inner[3]) if len(inner) == 4 else None
                devices.append((here, block or here, sub, nodes_here, model, flat(dnw) if dnw else None))
            elif sub in subckts:
                expand(here, sub, nodes_here, block or here)
            else:
                raise BadInput(f"{here}: no subcircuit {sub}")
        for pwell, dnw in wells.get(model, {}).items():
            junctions.append((prefix, block or prefix, flat(pwell), flat(dnw), model))
            junctions.append((prefix, block or prefix, "@substrate", flat(dnw), model))

    found = False
    for name, nodes, model in top:
        if model not in subckts:
            if KIT.match(model):
                raise BadInput(f"{name}: a kit device in the bench itself, outside the circuit")
            raise BadInput(f"{name}: no subcircuit {model}")
        ports = subckts[model][0]
        if substrate_port not in ports:
            raise BadInput(f"{model} has no {substrate_port.upper()} port (the substrate)")
        if len(ports) != len(nodes):
            raise BadInput(f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
        node = nodes[ports.index(substrate_port)]
        if substrate not in (None, node):
            raise BadInput(f"two substrates: {substrate} and {node}")
        substrate = node
        found = True
        expand(name, model, nodes, None)
    if not found:
        raise BadInput("no instance of a project subcircuit in the deck")
    junctions = [(path, block, substrate if a == "@substrate" else a, c, cell)
                 for path, block, a, c, cell in junctions]
    return devices, junctions, substrate


def ref(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def diff(a, b):
    if b in ("0", "gnd"):
        return ref(a)
    if a in ("0", "gnd"):
        return f"-{ref(b)}"
    return f"{ref(a)} - {ref(b)}"


# A term is a tuple (k, nodes...):
#   (1, a, b)        V(a) - V(b)                    forward bias, a the p side
#   (2, a, b)        |V(a) - V(b)|
#   (3, g, x, y)     |V(g) - min(V(x), V(y))|       NMOS gate to source, PMOS gate to drain
#   (4, g, x, y)     |V(g) - max(V(x), V(y))|       NMOS gate to drain, PMOS gate to source
#   (5, a, b, c, d)  max - min of the four           any two terminals


def terms(devices, junctions, substrate):
    """{kind: {term: [(block, device path)]}}, in the order first met."""
    out = {kind: {} for _, kind in KINDS}

    def add(kind, term, block, path):
        out[kind].setdefault(term, []).append((block, path))

    def forward(a, c, block, path):
        if a != c:
            add("vfwd", (1, a, c), block, path)

    def across(kind, a, b, block, path):
        if a != b:
            add(kind, (2,) + tuple(sorted((a, b))), block, path)

    for path, block, model, nodes, cell, dnw in devices:
        mos = THICK.match(model) or THIN.match(model)
        if mos:
            if len(nodes) != 4:
                raise BadInput(f"{path}: {len(nodes)} terminals on a MOS")
            d, g, s, b = nodes
            nmos = mos["type"] == "n"
            if nmos:
                forward(b, d, block, path)
                forward(b, s, block, path)
                if b != substrate:        # an isolated p-well, in its declared deep n-well
                    if dnw is None:
                        raise BadInput(f"{path}: its p-well {b} is not the substrate and no deep n-well "
                                       f"holds it (declare it in {cell}: '* @dnw NODE : PWELL')")
                    forward(b, dnw, block, path)
                    forward(substrate, dnw, block, path)
            else:
                forward(d, b, block, path)
                forward(s, b, block, path)
                forward(substrate, b, block, path)   # n-well to substrate
            if THICK.match(model):
                x, y = sorted((d, s))
                if x == y:
                    across("vgs_thick", g, x, block, path)
                    across("vgd_thick", g, x, block, path)
                else:
                    add("vgs_thick", (3 if nmos else 4, g, x, y), block, path)
                    add("vgd_thick", (4 if nmos else 3, g, x, y), block, path)
                for x, y in ((d, s), (d, b), (s, b)):
                    across("vds_thick", x, y, block, path)
            else:
                ns = sorted(set(nodes))
                if len(ns) == 2:
                    across("vthin", ns[0], ns[1], block, path)
                elif len(ns) > 2:
                    add("vthin", (5,) + tuple(ns + ns[-1:] * (4 - len(ns))), block, path)
        elif MIM.match(model):
            if len(nodes) != 2:
                raise BadInput(f"{path}: {len(nodes)} terminals on a MIM capacitor")
            across("vmim", nodes[0], nodes[1], block, path)
        elif DIODE.match(model):
            if len(nodes) != 2:
                raise BadInput(f"{path}: {len(nodes)} terminals on a diode")
            forward(nodes[0], nodes[1], block, path)
        elif RESISTOR.match(model):
            continue                      # poly over oxide: no rating held here
        else:
            raise BadInput(f"{path}: no rating known for the kit device {model}")
    for path, block, a, c, cell in junctions:
        forward(a, c, block, f"{path} (well junction)")
    return out


def extremes(term):
    """The term's largest value over the run, as ngspice vector expressions (vecmax of each; the
    term's maximum is the largest of them)."""
    k, nodes = term[0], term[1:]
    if k == 1:
        return [f"vecmax({diff(*nodes)})"]
    if k == 2:
        return [f"vecmax(abs({diff(*nodes)}))"]
    if k in (3, 4):
        # min(x, y) = (x + y - |x - y|) / 2 and max(x, y) = (x + y + |x - y|) / 2, point by point
        x, y = ref(nodes[1]), ref(nodes[2])
        sign = "-" if k == 3 else "+"
        return [f"vecmax(abs({ref(nodes[0])} - ({x} + {y} {sign} abs({diff(nodes[1], nodes[2])})) / 2))"]
    # the largest of max - min over the run is the largest |V(a) - V(b)| over the pairs
    ns = sorted(set(nodes))
    return [f"vecmax(abs({diff(a, b)}))" for i, a in enumerate(ns) for b in ns[i + 1:]]


def describe(users, limit=12):
    """'xdut.xnp: xn1a xn1b' for the devices behind a chunk's terms."""
    by_block = {}
    for block, path in users:
        short = path[len(block) + 1:] if path.startswith(block + ".") else path
        by_block.setdefault(block, [])
        if short not in by_block[block]:
            by_block[block].append(short)
    parts = []
    for block, names in by_block.items():
        more = f" and {len(names) - limit} more" if len(names) > limit else ""
        parts.append(f"{block}: {' '.join(n or block for n in names[:limit])}{more}")
    return "; ".join(parts)


def include(kinds, command, sources):
    """The include file's text."""
    lines = [f"* Generated by `{command}` (make ratings): do not edit.",
             "* Device ratings from the run's node voltages at every time point, from "
             + ", ".join(sources) + ".",
             "* The .save lines keep the voltages that the ratings read; the .control section, run after",
             "* the deck's own, takes each term's largest value over the run. Each chunk is the largest",
             "* over the devices named above it. Include after the deck's .endc.",
             ""]
    nodes, control = [], []
    for figure, kind in KINDS:
        found = kinds[kind]
        if not found:
            lines.append(f"* {figure}: the circuit has no device of that kind")
            control.append(f"echo \"ratings: {figure} not measured: the circuit has no device of that kind\"")
            continue
        # chunks: consecutive terms of one block, at most CHUNK of them
        chunks, current, block = [], [], None
        for expr, users in found.items():
            if current and (len(current) == CHUNK or users[0][0] != block):
                chunks.append(current)
                current = []
            block = users[0][0]
            current.append((expr, users))
        chunks.append(current)
        control.append(f"* ---- {figure}: {sum(len(c) for c in chunks)} terms in {len(chunks)} chunks")
        control.append("let rat_best = -1e30")
        control.append("set rat_worst = \"none\"")
        for chunk in chunks:
            users = [u for _, us in chunk for u in us]
            text = describe(users)
            control.append(f"* {text}")
            control.append("let rat_g = -1e30")
            for term, _ in chunk:
                for extreme in extremes(term):
                    control.append(f"let rat_t = {extreme}")
                    control.append("if rat_t > rat_g")
                    control.append("let rat_g = rat_t")
                    control.append("end")
            control.append("if rat_g > rat_best")
            control.append("let rat_best = rat_g")
            control.append(f"set rat_worst = \"{text.replace(';', ',').replace(':', '')}\"")
            control.append("end")
        # the figure is defined only if every node the kind reads is a vector of the run: a name
        # that is missing leaves its check undefined, so the figure's let fails and nothing prints
        used = list(dict.fromkeys(n for chunk in chunks for term, _ in chunk for n in term[1:]
                                  if n not in ("0", "gnd")))
        nodes.extend(used)
        checks = []
        for k in range(0, len(used), 12):
            checks.append(f"rat_z_{kind}_{k // 12 + 1}")
            control.append(f"let {checks[-1]} = 0 * (" + " + ".join(f"{ref(n)}[0]" for n in used[k:k + 12]) + ")")
        control.append(f"let {figure} = rat_best + " + " + ".join(checks))
        control.append(f"print {figure}")
        control.append(f"echo \"ratings: {figure} worst in $rat_worst (largest $&rat_best V)\"")
    saves = list(dict.fromkeys(nodes))
    lines.append(f"* {len(saves)} nodes")
    for k in range(0, len(saves), 6):
        lines.append(".save " + " ".join(f"v({n})" for n in saves[k:k + 6]))
    lines += ["", ".control"] + control + [".endc", ""]
    return "\n".join(lines)


def generate(deck, cells, kit, substrate_port="avss"):
    """(include text without its first line's command, counts) from file paths."""
    texts = []
    for path in cells:
        with open(path) as f:
            texts.append(f.read())
    if kit:
        with open(os.path.expandvars(kit)) as f:
            texts.append(f.read())
    subckts, _ = read_netlist("\n".join(texts))
    declared = read_deep_nwells("\n".join(texts))
    with open(deck) as f:
        deck_text = f.read()
    deck_subckts, top = read_netlist(deck_text)
    for name, value in deck_subckts.items():
        subckts.setdefault(name, value)
    for name, value in read_deep_nwells(deck_text).items():
        if name not in declared:
            declared[name] = value
    wells = check_deep_nwells(subckts, declared)
    devices, junctions, substrate = flatten(subckts, top, substrate_port, wells)
    if not devices:
        raise BadInput("no kit device under the deck's instances")
    return terms(devices, junctions, substrate), len(devices)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck", help="the bench deck, e.g. benches/cycle.sp")
    parser.add_argument("out", help="the include file to write, e.g. benches/cycle_ratings.inc")
    parser.add_argument("--cells", default="spice/*.spice", help="the project's subcircuits (a glob, from the project's root)")
    parser.add_argument("--kit", default=KIT_CELLS, help="the kit's standard-cell netlist ('none': no kit cells)")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    cells = sorted(glob.glob(args.cells))
    if not cells:
        print(f"ratings_gen.py: no file matches {args.cells}", file=sys.stderr)
        return 1
    kit = None if args.kit == "none" else args.kit
    try:
        kinds, count = generate(args.deck, cells, kit)
    except (BadInput, OSError) as error:
        print(f"ratings_gen.py: {error}", file=sys.stderr)
        return 1
    command = f"python3 benches/post/ratings_gen.py {args.deck} {args.out}"
    if args.cells != "spice/*.spice":
        command += f" --cells '{args.cells}'"
    if args.kit != KIT_CELLS:
        command += f" --kit {args.kit}"
    sources = [f"{args.cells} ({count} kit devices under {args.deck}'s circuit)"]
    if kit:
        sources.append("the kit's sky130_fd_sc_hd cells")
    text = include(kinds, command, sources)
    with open(args.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
