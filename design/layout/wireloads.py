"""The core's wire loads for its schematic, read from its extraction (make wireloads).

    build/venv/bin/python design/layout/wireloads.py EXTRACTED SCHEMATIC --out design/spice/core_wires.spice
    (EXTRACTED build/extracted/core.spice, from signoff extract signoff/core.toml core;
     SCHEMATIC build/netlist/core.spice: core.spice with pair and boost, as LVS compares it)

IIP3 is judged on the core's schematic (pair and boost under core), whose sheets draw no wiring. This
writes the wiring capacitance of the drawn core as C elements that go inside .subckt core, after its
instances (src/birga/bench.py, schematic_core, puts them there), on the schematic's nets: a port as
the port, an inner node of a leaf as ngspice names it inside core (xpair.g1a: node g1a of instance
xpair; tests/cases/hier_node.sp shows that such an element connects).

How the extraction is read (signoff extract: Magic, parasitics c, one flat .subckt core with the
schematic's ports and net names, an inner net x1/n written x1_n):
  X lines   the devices (MOS, rppd, cap_cmim). Their own capacitance (junctions, overlaps, the MIM's
            plates) is in the kit's models, which the schematic's devices carry too: none is taken.
            Their nets tell which nets are wired to a device.
  Cw lines  the wiring capacitance Magic extracts beside the devices (its tech file leaves device
            areas out of it, the MIM's bottom plate to what lies under it is wiring): every one is read.
  Rfloat    a floating piece (a net on no device and no port, a dummy's poly or metal, say) tied to 0
            through 1e15 ohm for DC. Such a net is eliminated exactly: a net coupled by c_i to nets i
            leaves c_i c_j / sum(c) between each pair of them (star-mesh), then it is gone.
A joint between resistor segments (rppd drawn in pieces that the schematic draws as one resistor,
which LVS merges) has no schematic node: its capacitance is lumped onto the chain's two ends by
where it lies along the chain's resistance. Anything else in the core (another C, an R, an L, a
line that can't be read), a net on a device that the schematic does not hold, or ports that differ
from the schematic's, is refused: nothing is skipped.
Then parallel elements are summed and those under the floor (--floor, fF) are left out; the header
says what that leaves out. No figure of a particular layout is written here: any extraction of the
core is read the same way.
"""

import argparse
import hashlib
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from birga import netlist  # noqa: E402  (the project's netlist reader)

ROOT = Path(__file__).resolve().parents[2]
FLOOR_FF = 0.5              # elements under this are left out (the header gives their total)
GROUNDS = ("vss", "0")      # the core's ground: the substrate is tied to vss
SUPPLIES = ("vdd",)
# Net classes of the header's totals: the ports by their role; every other port is a bias input,
# every inner net belongs to its leaf instance.
PORT_CLASSES = {"inp": "pads", "inn": "pads", "dp": "drains", "dn": "drains", "vdd": "supplies", "vss": "supplies"}
RESISTORS = ("rppd", "rsil", "rhigh")   # three-terminal resistors: two ends, then the body's bulk
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)[a-z]*$")


class WireError(ValueError):
    """The extraction or the schematic can't give the wire loads."""


def subcircuits(text):
    """{name: (ports, [element lines])}: birga.netlist's reader, its refusals as WireError."""
    try:
        return netlist.subcircuits(text)
    except netlist.NetlistError as error:
        raise WireError(str(error)) from None


def value_of(word, line):
    """A capacitance in farad from a SPICE number (1.5e-15, 1.5f)."""
    hit = NUMBER.match(word)
    if not hit:
        raise WireError(f"an unreadable value {word!r} in {line!r}")
    value = float(hit.group(1)) * SUFFIX.get(hit.group(2), 1.0)
    if value < 0:
        raise WireError(f"a negative capacitance in {line!r}")
    return value


def element_nodes(line):
    """The nodes of one element line of a schematic or an extraction."""
    words = line.split()
    kind = words[0][0]
    if kind == "x":
        positional = [w for w in words[1:] if "=" not in w]
        if len(positional) < 2:
            raise WireError(f"an instance without nodes and cell: {line!r}")
        return positional[:-1], positional[-1]
    if kind in "rcl":
        if len(words) < 4:
            raise WireError(f"an element without two nodes and a value: {line!r}")
        return words[1:3], None
    raise WireError(f"an element this reader does not know: {line!r}")


def wiring_digest(elements):
    """A digest of the wiring capacitance read from an extraction: each Cw element's two nets (in
    order) and value, sorted, element names left out. src/birga/bench.py computes the same on the
    extraction a run simulates, to find wire loads made from another extraction."""
    rows = sorted(f"{min(a, b)} {max(a, b)} {value:.6e}" for a, b, value in elements)
    return hashlib.sha256("\n".join(rows).encode()).hexdigest()[:16]


def read_extraction(text):
    """(ports, Cw elements [(a, b, farad)], {net: devices on it}, floating nets named by Rfloat,
    resistor segments [(end, end, squares)])."""
    cells = subcircuits(text)
    if "core" not in cells:
        raise WireError("the extraction holds no .subckt core")
    ports, lines = cells["core"]
    elements, on_devices, floating, segments = [], defaultdict(int), set(), []
    for line in lines:
        words = line.split()
        name = words[0]
        if name.startswith("x"):
            nodes, model = element_nodes(line)
            for node in nodes:
                on_devices[node] += 1
            if model in RESISTORS:
                params = dict(word.split("=", 1) for word in words if "=" in word)
                try:
                    squares = value_of(params["l"], line) / value_of(params["w"], line)
                except (KeyError, ZeroDivisionError):
                    raise WireError(f"a resistor without its l and w: {line!r}") from None
                segments.append((nodes[0], nodes[1], squares))
        elif name.startswith("cw"):
            (a, b), _ = element_nodes(line)
            if len(words) != 4:
                raise WireError(f"a wiring capacitance with more than a value: {line!r}")
            elements.append((a, b, value_of(words[3], line)))
        elif name.startswith("rfloat"):
            (a, b), _ = element_nodes(line)
            if b != "0" or value_of(words[3], line) < 1e12:
                raise WireError(f"an Rfloat that does not tie a floating net to 0 through a high resistance: {line!r}")
            floating.add(a)
        else:
            raise WireError(f"the core holds an element that is neither a device (X), a wiring capacitance (Cw) "
                            f"nor a floating net's tie (Rfloat), so it is not read as wiring: {line!r}")
    if not elements:
        raise WireError("the extraction's core holds no wiring capacitance (Cw): not a parasitics-c extraction")
    for net in floating:
        if on_devices.get(net):
            raise WireError(f"net {net} is tied as floating but sits on a device")
    return ports, elements, on_devices, floating, segments


def chain_shares(net, segments, inner):
    """Where a net inside a chain of resistor segments lies: {end: share}, its two ends being the
    first nets outside the chain (inner: the nets that are segment joints). A node at a fraction x of
    the chain's resistance from one end is lumped (1 - x) there and x at the other."""
    touching = [seg for seg in segments if net in seg[:2]]
    sides = []
    for first in touching:
        squares, at, seg = 0.0, net, first
        while True:
            squares += seg[2]
            at = seg[1] if seg[0] == at else seg[0]
            if at not in inner:
                break
            nxt = [other for other in segments if at in other[:2] and other is not seg]
            if len(nxt) != 1:
                raise WireError(f"net {at} joins {len(nxt) + 1} resistor segments, not 2")
            seg = nxt[0]
        sides.append((at, squares))
    (a, ra), (b, rb) = sides
    shares = defaultdict(float)
    shares[a] += rb / (ra + rb)
    shares[b] += ra / (ra + rb)
    return dict(shares)


def schematic_nets(text):
    """(core's ports, {extraction name x1_n: ngspice name x1.n}) for every inner net of the leaves under core."""
    cells = subcircuits(text)
    if "core" not in cells:
        raise WireError("the schematic holds no .subckt core")

    def inner(cell, prefix_x, prefix_dot, seen):
        if cell in seen:
            raise WireError(f"{cell} holds itself")
        ports, lines = cells[cell]
        names = {}
        for line in lines:
            nodes, sub = element_nodes(line)
            for node in nodes:
                if node not in ports and node != "0":
                    names[prefix_x + node] = prefix_dot + node
            if sub in cells:
                name = line.split()[0]
                names.update(inner(sub, f"{prefix_x}{name}_", f"{prefix_dot}{name}.", seen | {cell}))
        return names

    ports, lines = cells["core"]
    found = {}
    for line in lines:
        nodes, sub = element_nodes(line)
        if sub not in cells:
            raise WireError(f"core holds {sub}, which the schematic does not define: {line!r}")
        name = line.split()[0]
        found.update(inner(sub, f"{name}_", f"{name}.", {"core"}))
    return ports, found


def eliminate(couplings, nets):
    """Star-mesh elimination of each net of nets from {frozenset(a, b): farad}: exact for capacitors."""
    graph = defaultdict(dict)
    for pair, value in couplings.items():
        a, b = sorted(pair)
        graph[a][b] = graph[a].get(b, 0.0) + value
        graph[b][a] = graph[b].get(a, 0.0) + value
    for net in sorted(nets):
        around = graph.pop(net, {})
        total = sum(around.values())
        for other in around:
            graph[other].pop(net, None)
        names = sorted(around)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                add = around[a] * around[b] / total
                graph[a][b] = graph[a].get(b, 0.0) + add
                graph[b][a] = graph[b].get(a, 0.0) + add
    return {frozenset((a, b)): value for a in graph for b, value in graph[a].items() if a < b}


def net_class(net, ports):
    if net in GROUNDS:
        return "supplies"
    if "." in net:
        return f"inside {net.split('.')[0]}"
    return PORT_CLASSES.get(net, "bias inputs") if net in ports else "other"


def wire_loads(extracted_text, schematic_text, floor_ff=FLOOR_FF):
    """The wire loads as a dict: kept [(a, b, farad)] on ngspice names, and what was read and left out."""
    ports, read, on_devices, _tied, segments = read_extraction(extracted_text)
    elements = read
    sch_ports, inner = schematic_nets(schematic_text)
    if ports != sch_ports:
        raise WireError(f"the extraction's core has ports {' '.join(ports)}, the schematic's {' '.join(sch_ports)}")
    names = {port: port for port in ports}
    names.update(inner)
    names.update({g: g for g in GROUNDS if g == "0"})
    # A joint between two resistor segments that the schematic draws as one resistor (LVS merges
    # series resistors): on exactly two terminals, both ends of segments, with no schematic name.
    ends = defaultdict(int)
    for a, b, _ in segments:
        ends[a] += 1
        ends[b] += 1
    joints = {net for net in on_devices if net not in names and on_devices[net] == 2 and ends[net] == 2}
    for net in sorted(on_devices):
        if net not in names and net not in joints:
            raise WireError(f"net {net} of the extraction sits on {on_devices[net]} device terminal(s) but the "
                            f"schematic has no such net (ports {' '.join(ports)}, inner nets x1_n of its leaves)")
    joint_ff = sum(v for a, b, v in elements if a in joints or b in joints) * 1e15
    for net in sorted(joints):
        shares = chain_shares(net, segments, joints)
        moved = []
        for a, b, value in elements:
            if net not in (a, b):
                moved.append((a, b, value))
                continue
            other = b if a == net else a
            moved += [(end, other, value * share) for end, share in shares.items()]
        elements = moved
    nets = {n for a, b, _ in elements for n in (a, b)}
    pieces = set()
    for net in sorted(nets):
        if net not in names:
            pieces.add(net)             # a floating piece, tied by Rfloat or to nothing at all
    merged, self_ff = defaultdict(float), 0.0
    for a, b, value in elements:
        if a == b:
            self_ff += value * 1e15
            continue
        merged[frozenset((a, b))] += value
    read_ff = sum(value for _, _, value in read) * 1e15
    piece_ff = sum(v for pair, v in merged.items() if pair & pieces) * 1e15
    reduced = eliminate(merged, pieces)
    kept, left = [], []
    for pair, value in reduced.items():
        a, b = sorted((names[n] for n in pair), key=lambda n: (n in GROUNDS or n in SUPPLIES, n))
        (kept if value * 1e15 >= floor_ff else left).append((a, b, value))
    kept.sort(key=lambda e: (class_key(e[0], ports), e[1]))
    return {"ports": ports, "kept": kept, "left": left, "floor_ff": floor_ff, "read": len(read), "read_ff": read_ff,
            "pieces": sorted(pieces), "piece_ff": piece_ff, "self_ff": self_ff, "joints": sorted(joints),
            "joint_ff": joint_ff, "digest": wiring_digest(read)}


def per_net(kept):
    """{net: [to ground, to supply, to other nets] in fF} for each schematic net of the kept elements."""
    table = defaultdict(lambda: [0.0, 0.0, 0.0])
    for a, b, value in kept:
        for net, other in ((a, b), (b, a)):
            if net in GROUNDS:
                continue
            column = 0 if other in GROUNDS else 1 if other in SUPPLIES else 2
            table[net][column] += value * 1e15
    return table


CLASS_ORDER = ("pads", "drains", "inside", "bias inputs", "supplies", "other")


def class_rank(name):
    """Where a class stands in the header's tables."""
    return next(i for i, head in enumerate(CLASS_ORDER) if name.startswith(head)), name


def class_key(net, ports):
    return class_rank(net_class(net, ports)), net


def per_class(table, ports):
    """{class: [to ground, to supply, to other nets]} in fF: the sums of what its nets see (per_net),
    so an element between two nets of one class counts at both of them."""
    classes = defaultdict(lambda: [0.0, 0.0, 0.0])
    for net, row in table.items():
        for column, value in enumerate(row):
            classes[net_class(net, ports)][column] += value
    return classes


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def render(loads, extracted, schematic, out, command):
    kept, left = loads["kept"], loads["left"]
    kept_ff = sum(v for _, _, v in kept) * 1e15
    left_ff = sum(v for _, _, v in left) * 1e15
    biggest_left = max((v for _, _, v in left), default=0.0) * 1e15
    lines = [
        f"* {relative(out)}: GENERATED, do not edit. The core's wire loads for its schematic.",
        f"* Written by `{command}`",
        f"* (make wireloads) from {relative(extracted)}, the extraction of the drawn core by",
        "* `signoff extract signoff/core.toml core` (make extract: Magic, parasitics c), on the nets of",
        f"* {relative(schematic)}. Regenerate it whenever the layout changes.",
        f"* extraction wiring digest: {loads['digest']}",
        "*",
        "* These lines go inside .subckt core (design/spice/core.spice), after xpair and xboost: the benches",
        "* that simulate the core's schematic in place of its extraction (src/birga/bench.py, schematic_core:",
        "* the iip3 bench and the model bench's third-order runs) place them there, after checking each node",
        "* and the digest above against the extraction the run was handed. An inner node of a leaf is named",
        "* as ngspice names it inside core: xpair.g1a is node g1a of instance xpair.",
        "*",
        "* Taken: only the extraction's wiring capacitance (its Cw elements: metal, poly and the MIMs' bottom",
        "* plates to what lies under and beside them). Not taken: the devices' own capacitance (MOS junctions",
        "* and overlaps, the MIM's plate capacitance), which the kit's models carry on the schematic's devices.",
        "* Those benches run the leaves' MOS at pre_layout=0, as the extraction writes its MOS: the kit's",
        "* default pre_layout=1 adds its own estimate of the layout to each MOS, which these loads replace.",
        f"* Read: {loads['read']} elements, {loads['read_ff']:.2f} fF in all.",
        f"* Floating pieces (nets on no device and no port): {len(loads['pieces'])}, their elements "
        f"{loads['piece_ff']:.2f} fF; eliminated exactly",
        "* (star-mesh), leaving series couplings between the nets they touch.",
        f"* Joints between resistor segments that the schematic draws as one resistor: {len(loads['joints'])}, their",
        f"* elements {loads['joint_ff']:.2f} fF, lumped onto the chain's two ends by where the joint lies along its",
        "* resistance (at a fraction x from one end: 1 - x there, x at the other).",
        f"* Elements with both ends on one net (no load): {loads['self_ff']:.2f} fF.",
        f"* Floor {loads['floor_ff']:g} fF: kept {len(kept)} elements, {kept_ff:.2f} fF; left out {len(left)} elements, "
        f"{left_ff:.2f} fF in all",
        f"* (the largest {biggest_left:.3f} fF).",
        "*",
        "* What each net sees, in fF, every other net held at AC ground (kept elements):",
        f"*   {'net':<14} {'to vss':>8} {'to vdd':>8} {'to nets':>8} {'total':>8}",
    ]
    table = per_net(kept)
    ports = loads["ports"]
    for net in sorted(table, key=lambda n: class_key(n, ports)):
        g, s, o = table[net]
        lines.append(f"*   {net:<14} {g:8.2f} {s:8.2f} {o:8.2f} {g + s + o:8.2f}")
    lines += ["*", "* What it adds per net class: the sums of the rows above (an element between two nets of one",
              "* class counts at both), in fF:",
              f"*   {'class':<16} {'to vss':>8} {'to vdd':>8} {'to nets':>8} {'total':>8}"]
    classes = per_class(table, ports)
    for name in sorted(classes, key=class_rank):
        g, s, o = classes[name]
        lines.append(f"*   {name:<16} {g:8.2f} {s:8.2f} {o:8.2f} {g + s + o:8.2f}")
    lines.append("*")
    for k, (a, b, value) in enumerate(kept, 1):
        lines.append(f"Cwire{k} {a} {b} {value * 1e15:.5g}f")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted", help="the core's extraction (build/extracted/core.spice)")
    parser.add_argument("schematic", help="the core's schematic with its leaves (build/netlist/core.spice)")
    parser.add_argument("--out", required=True, help="the file to write (design/spice/core_wires.spice)")
    parser.add_argument("--floor", type=float, default=FLOOR_FF, help="leave out elements under this, fF")
    args = parser.parse_args(argv)
    try:
        texts = [Path(p).read_text() for p in (args.extracted, args.schematic)]
        loads = wire_loads(*texts, floor_ff=args.floor)
    except (OSError, WireError) as error:
        print(f"wireloads: {error}", file=sys.stderr)
        return 1
    command = (f"build/venv/bin/python design/layout/wireloads.py {relative(args.extracted)} {relative(args.schematic)} "
               f"--out {relative(args.out)}" + (f" --floor {args.floor:g}" if args.floor != FLOOR_FF else ""))
    Path(args.out).write_text(render(loads, args.extracted, args.schematic, args.out, command))
    kept_ff = sum(v for _, _, v in loads["kept"]) * 1e15
    print(f"wireloads: {len(loads['kept'])} elements, {kept_ff:.2f} fF, into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
