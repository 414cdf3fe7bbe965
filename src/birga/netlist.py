"""Birga's MOS devices as the benches probe them, read from the netlist a bench simulates.

The benches take device figures (Vds - Vdsat, the boost's share of the current) from ngspice by
instance path. Once the core is drawn, its extracted netlist is flat and its devices are renamed,
but its nets keep the schematic's names with the hierarchy written into them (pair's g1a becomes
xpair_g1a). So a device is found by its nets, and the same names serve the schematic: this module
flattens the schematic's core (pair and boost under core) the way the extraction names it.

    devices(text) -> [Device]     every sg13_lv MOS of the blocks under birga
    find(devices, block, d=, g=, s=) -> the devices of that block on those nets
    merge_copies(text) -> (text, n)   a bus's identical copies as one instance of m (nominal runs)

A line it cannot read, a subcircuit missing under core, or no MOS at all is an error (NetlistError),
never a silent skip.
"""

import dataclasses
import re

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Where each block sits under the bench's instance of birga (design/spice/birga.spice, core.spice).
TOP = "xdut"
PLACES = {"core": "xcore", "bias": "xbias", "buffer": "xbuf", "wake": "xwake"}
CORE_PARTS = {"pair": "xpair", "boost": "xboost"}


class NetlistError(ValueError):
    """The netlist can't give the devices."""


@dataclasses.dataclass(frozen=True)
class Device:
    block: str      # core, bias, buffer or wake
    name: str       # the instance as the netlist names it (xm1a, or an extracted name)
    path: str       # ngspice's instance path of the kit's device inside it, for @path[param]
    kind: str       # nmos or pmos
    d: str          # nets, named as the core's extraction names them (xpair_g1a), ports as ports
    g: str
    s: str
    b: str
    m: int

    @property
    def dummy(self):
        """A shorted dummy of a drawn array: drain and source on one net. It carries no current."""
        return self.d == self.s

    def probe(self, param):
        return f"@{self.path}[{param}]"

    def label(self):
        return f"{self.block}.{self.name} (d {self.d}, g {self.g}, s {self.s})"


def _lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped, lower case."""
    if not isinstance(text, str):
        raise NetlistError(f"the netlist must be text, not {type(text).__name__}")
    out = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"a continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
            continue
        out.append(line)
    return [line.split(";", 1)[0].split(" $ ", 1)[0].strip().lower() for line in out]


def subcircuits(text):
    """{name: (ports, [element lines])} of every .subckt in the text."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1] if len(words) > 1 else '?'} opens inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            if current in found:
                raise NetlistError(f".subckt {current} is defined twice: one would silently win")
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def _instance(line):
    """(name, nodes, cell, params) of an X line; nodes are the words before the cell name."""
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key] = value
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"an instance line without nodes and cell: {line!r}")
    return words[0], positional[:-1], positional[-1], params


def _multiplier(params, line):
    value = params.get("m", "1")
    try:
        number = float(value)
    except ValueError:
        raise NetlistError(f"the m of this device is unreadable: {line!r}") from None
    if number != int(number) or number < 1:
        raise NetlistError(f"the m of this device is not a whole number of copies: {line!r}")
    return int(number)


def _mos_of(block, lines, cells, path, rename, prefix=""):
    """The MOS of one cell's lines; subcircuits of core are flattened with extraction names."""
    found = []
    for line in lines:
        if not line.startswith("x"):
            continue
        name, nodes, cell, params = _instance(line)
        if cell in MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"a MOS without four terminals: {line!r}")
            d, g, s, b = (rename(node) for node in nodes)
            found.append(Device(block, prefix + name, f"n.{path}.{name}.n{cell}", cell[-4:], d, g, s, b,
                                _multiplier(params, line)))
        elif block == "core" and cell in CORE_PARTS and cell in cells:
            ports, inner = cells[cell]
            if len(ports) != len(nodes):
                raise NetlistError(f"{name} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
            outer = dict(zip(ports, (rename(node) for node in nodes)))
            found += _mos_of(block, inner, cells, f"{path}.{name}",
                             lambda node, outer=outer, name=name: outer.get(node, f"{name}_{node}"),
                             prefix=f"{name}.")
    return found


def devices(text):
    """Every sg13_lv MOS of core (flattened), bias, buffer and the wake-up detector in a bench's netlist."""
    cells = subcircuits(text)
    result = []
    for block, place in PLACES.items():
        if block not in cells:
            raise NetlistError(f"the netlist holds no .subckt {block}")
        ports, lines = cells[block]
        if block == "core":
            named = [cell for cell in CORE_PARTS if any(_instance(line)[2] == cell
                                                         for line in lines if line.startswith("x"))]
            for cell in named:
                if cell not in cells:
                    raise NetlistError(f"core holds {cell}, but the netlist has no .subckt {cell}")
        result += _mos_of(block, lines, cells, f"{TOP}.{place}", lambda node: node)
    if not result:
        raise NetlistError("the netlist holds no sg13_lv MOS")
    return result


def _on(dev, nets):
    """Whether a device sits on the nets; a MOS is symmetric, so an extraction may name its drain
    and source either way round, and both orders are tried."""
    for d, s in ((dev.d, dev.s), (dev.s, dev.d)):
        terminals = {"d": d, "g": dev.g, "s": s, "b": dev.b}
        if all(terminals[key] == value.lower() for key, value in nets.items()):
            return True
    return False


def find(found, block, **nets):
    """The devices of a block whose terminals are on the given nets (d=, g=, s=, b=), drain and
    source in either order; at least one."""
    for key in nets:
        if key not in ("d", "g", "s", "b"):
            raise NetlistError(f"a MOS has terminals d, g, s and b, not {key}")
    hits = [dev for dev in found if dev.block == block and _on(dev, nets)]
    if not hits:
        wanted = ", ".join(f"{key} {value}" for key, value in nets.items())
        raise NetlistError(f"no MOS of {block} sits on {wanted}")
    return hits



# ---------------------------------------------------------------------------------------------
# Matched copies merged for a run that draws no mismatch
#
# The bias block writes each matched copy as its own instance (xschem's bus names, XMr1[14] ..
# XMr1[0]), because the kit draws w and l once an instance: m copies would share one draw. Without
# mismatch the copies of one bus sit on the same nets with the same sizes, and one instance with
# m = N (the kit passes m to the model as mult) carries exactly their current, charge and noise. A
# transient evaluates each instance at every step, and the block's 314 instances made the whole
# macro's transients about 2.6 times slower (doc/design-notes.md 80, 81). merge_copies gives the
# netlist a nominal run simulates; a run with a mismatch sample keeps every copy.

BUS_COPY = re.compile(r"^(x\S*?)\[(\d+)\]$", re.I)


def merge_copies(text):
    """(the netlist with each bus of identical MOS copies as one instance of m copies, the number of
    instances merged away).

    A bus is merged only when every copy has the same nodes, cell and parameters, m=1 and one
    physical line, and no other instance of the subcircuit has the bus's own name; otherwise its
    copies stay as they are. The merged instance is named after the bus (XMr1) and takes the place
    of its first copy. Other lines are kept as written."""
    raw = text.split("\n")
    buses = {}                          # (subckt, base) -> [(line index, rest)]
    names = {}                          # subckt -> every instance name, lower case
    subckt = None
    for index, line in enumerate(raw):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1].lower() if len(words) > 1 else None
            continue
        if head == ".ends":
            subckt = None
            continue
        if head[0] in "*+.":
            continue
        names.setdefault(subckt, set()).add(head)
        hit = BUS_COPY.match(words[0])
        following = raw[index + 1].lstrip() if index + 1 < len(raw) else ""
        if not hit:
            continue
        if following.startswith("+"):
            buses.setdefault((subckt, hit.group(1).lower()), []).append((index, None))
            continue
        rest = [word.lower() for word in words[1:]]
        cells = [word for word in rest if "=" not in word]
        params = dict(word.split("=", 1) for word in rest if "=" in word)
        single = params.pop("m", "1") == "1"
        key = (tuple(cells), tuple(sorted(params.items()))) if cells and cells[-1] in MODELS and single else None
        buses.setdefault((subckt, hit.group(1).lower()), []).append((index, key))
    merged = {}                         # first line index -> its new line; other copies' indexes -> None
    for (subckt, base), copies in buses.items():
        keys = {key for _, key in copies}
        if len(copies) < 2 or len(keys) != 1 or None in keys or base in names.get(subckt, set()):
            continue
        first = copies[0][0]
        words = raw[first].split()
        hit = BUS_COPY.match(words[0])
        body = [word for word in words[1:] if word.lower().split("=", 1)[0] != "m"]
        merged[first] = " ".join([hit.group(1), *body, f"m={len(copies)}"])
        for index, _ in copies[1:]:
            merged[index] = None
    out = [merged.get(index, line) for index, line in enumerate(raw)]
    gone = sum(1 for value in merged.values() if value is None)
    return "\n".join(line for line in out if line is not None), gone


# ---------------------------------------------------------------------------------------------
# The drawn RF arrays: the core's RF MOS as the layout script draws them
#
# The kit's RF MOS (rfmode=1) adds a fixed gate resistance per instance (rgo), divided by m only.
# The schematic writes each RF device as m single-finger instances, as signoff simulates a drawn
# device finger by finger; the layout draws each side as a few arrays of nf fingers, each with one
# gate ring. These functions read that split from the layout script's size table and rewrite the
# core's RF MOS as one kit instance per drawn array, so that a bench can judge the array model.
#
#     layout_arrays(tcl) -> {device: Array}        the RF arrays of design/layout/core.tcl
#     array_junctions(nf, wf) -> (as, ad, ps, pd)  one array's junctions, diffusions shared
#     as_arrays(text, arrays) -> (text, [Rewrite])  the core's RF MOS, one instance per drawn array

# The layout script's size table: from its "sizes" heading to the next heading.
SIZES_HEADING = re.compile(r"^#\s*-+\s*sizes\b")
HEADING = re.compile(r"^#\s*-+")
SET = re.compile(r"^set\s+([A-Za-z_]\w*)\s+(\S+)$")
# One drawn RF array: `mos NAME$n rfnmos X Y $PREnf $PREw $PREl ...` (the side's arrays are the
# loop's $n, any loop variable); dummies (DM1$n ... $DUMnf $M1w $M1l) are read alike and match no
# schematic device.
MOS_CALL = re.compile(r"^\s*mos\s+([A-Za-z]\w*)\$\w+\s+(rfnmos|rfpmos)\s.*?\$(\w+)nf\s+\$(\w+)w\s+\$(\w+)l\b", re.M)
KINDS = {"rfnmos": "sg13_lv_nmos", "rfpmos": "sg13_lv_pmos"}
# "each side is two arrays of nf fingers" (the size table's own words); a table may set PREarr.
ARRAYS_DEFAULT = 2
# Diffusion strips of the kit's RF MOS, across the fingers: an end strip 0.34 um, an inner one 0.38 um
# (the kit model's z1 and z2; core.tcl's finger pitch is l + 0.38). The drains are the odd strips
# (core.tcl: "The drains are the odd strips"): the schematic's drain on the inner strips.
Z_END, Z_INNER = 0.34e-6, 0.38e-6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
# Widths and lengths of schematic and layout agree to this (the table's um against xschem's u).
SIZE_AGREE = 1e-6


@dataclasses.dataclass(frozen=True)
class Array:
    device: str     # the schematic's instance, lower case (xm1a)
    kind: str       # the kit's subcircuit (sg13_lv_nmos)
    prefix: str     # the size table's name (M1: M1nf, M1w, M1l, M1arr)
    fingers: int    # nf: fingers an array
    arrays: int     # arrays a side
    w: float        # finger width, m
    l: float        # length, m


@dataclasses.dataclass(frozen=True)
class Rewrite:
    device: str     # the schematic's instance (xm1a), its cell (pair)
    cell: str
    fingers: int    # the schematic's fingers (m x ng)
    array: Array
    names: tuple    # the instances written in its place
    junctions: tuple  # (as, ad, ps, pd) of each of them


def spice_number(text):
    """A SPICE number: 6u, 0.13u, 1.29e-12, 2meg; a unit after the scale is refused."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def layout_sizes(text):
    """{name: number} of the layout script's size table; a line there that is not `set NAME NUMBER`
    (several on a line, `;`-separated, an end comment after `;#`) is an error."""
    if not isinstance(text, str):
        raise NetlistError(f"the layout script must be text, not {type(text).__name__}")
    sizes, inside, seen = {}, False, False
    for raw in text.split("\n"):
        line = raw.strip()
        if SIZES_HEADING.match(line):
            inside = seen = True
            continue
        if inside and HEADING.match(line):
            break
        if not inside or not line or line.startswith("#"):
            continue
        for command in line.split(";#", 1)[0].split(";"):
            command = command.strip()
            if not command:
                continue
            found = SET.match(command)
            if not found:
                raise NetlistError(f"the size table holds a line that is not `set NAME NUMBER`: {raw!r}")
            try:
                sizes[found[1]] = float(found[2])
            except ValueError:
                raise NetlistError(f"the size table sets {found[1]} to {found[2]!r}, not a number") from None
    if not seen:
        raise NetlistError("the layout script has no size table (a '# ---- sizes' heading)")
    if not sizes:
        raise NetlistError("the layout script's size table sets nothing")
    return sizes


def _whole(sizes, name, default=None):
    if name not in sizes:
        if default is None:
            raise NetlistError(f"the size table does not set {name}")
        return default
    value = sizes[name]
    if value != int(value) or value < 1:
        raise NetlistError(f"the size table's {name} is {value:g}, not a whole number of at least 1")
    return int(value)


def layout_arrays(text):
    """{schematic instance (xm1a): Array} of every RF array the layout script draws with `mos`."""
    sizes = layout_sizes(text)
    found = {}
    for call in MOS_CALL.finditer(text):
        name, kind, nf, w, l = call.groups()        # each size by its own name: DM1$n has $DUMnf $M1w $M1l
        device = "x" + name.lower()
        if device in found:
            raise NetlistError(f"the layout draws {name} twice")
        for key in (f"{w}w", f"{l}l"):
            if key not in sizes:
                raise NetlistError(f"the size table does not set {key}")
        found[device] = Array(device, KINDS[kind], nf, _whole(sizes, f"{nf}nf"),
                              _whole(sizes, f"{nf}arr", ARRAYS_DEFAULT), sizes[f"{w}w"] * 1e-6, sizes[f"{l}l"] * 1e-6)
    if not found:
        raise NetlistError("the layout script draws no RF MOS array (mos NAME$n rfnmos|rfpmos ...)")
    return found


def array_junctions(nf, wf):
    """(as, ad, ps, pd) of one array of nf fingers of width wf (m): nf + 1 strips, the end ones
    Z_END wide and the inner ones Z_INNER, sources on the even strips and drains on the odd ones,
    each strip counted whole with its perimeter 2 (wf + strip width). Even nf: the sources hold both
    ends, nf/2 + 1 strips; the drains nf/2 inner strips. Odd nf: (nf + 1)/2 strips each, one end
    each. (The kit's own formulas for ng fingers give the same.)"""
    if not (isinstance(nf, int) and nf >= 1) or not wf > 0:
        raise NetlistError(f"an array of {nf!r} fingers of width {wf!r} m")
    widths = [Z_END if i in (0, nf) else Z_INNER for i in range(nf + 1)]
    source, drain = widths[0::2], widths[1::2]
    return (wf * sum(source), wf * sum(drain),
            sum(2 * (wf + z) for z in source), sum(2 * (wf + z) for z in drain))


def _logical(text):
    """The text's lines with continuations joined, case kept: [(line, comment or blank)]."""
    out = []
    for raw in text.split("\n"):
        if raw.strip().startswith("+") and out and out[-1][1]:
            out[-1] = (out[-1][0] + " " + raw.strip()[1:].strip(), True)
        else:
            out.append((raw, bool(raw.strip()) and not raw.strip().startswith("*")))
    return [line for line, _ in out]


def as_arrays(text, arrays, cells=tuple(CORE_PARTS)):
    """The netlist with every RF MOS (rfmode=1) of the core's cells (pair, boost) written as one
    kit instance per drawn array: NAME_1 .. NAME_k, each of ng = nf fingers, w = nf x the finger
    width, m = 1, junctions from array_junctions, the device's other parameters kept. Refused: a
    device the layout does not draw, or whose kind, finger width, length or fingers (m x ng against
    arrays x nf) differ from the drawing's. Returns (text, [Rewrite])."""
    if not isinstance(text, str):
        raise NetlistError(f"the netlist must be text, not {type(text).__name__}")
    held = subcircuits(text)
    for cell in cells:
        if cell not in held:
            raise NetlistError(f"the netlist has no .subckt {cell}")
    out, done, current = [], [], None
    for line in _logical(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower()
        elif head == ".ends":
            current = None
        if current not in cells or not head.startswith("x"):
            out.append(line)
            continue
        body = line.split(";", 1)[0].split(" $ ", 1)[0]
        name, nodes, cell, params = _instance(body)
        params = {key.lower(): value for key, value in params.items()}
        if cell.lower() not in MODELS or spice_number(params.get("rfmode", "0")) != 1:
            out.append(line)
            continue
        device = name.lower()
        if device not in arrays:
            raise NetlistError(f"{current}'s RF MOS {name} is not drawn in the layout script")
        array = arrays[device]
        if array.kind != cell.lower():
            raise NetlistError(f"{name} is {cell} in the schematic and {array.kind} in the layout")
        ng, m = spice_number(params.get("ng", "1")), _multiplier(params, line)
        if ng != int(ng) or ng < 1:
            raise NetlistError(f"the ng of this device is not a whole number of fingers: {line!r}")
        ng = int(ng)
        wf, length = spice_number(params["w"]) / ng, spice_number(params["l"])
        for what, mine, drawn in (("finger width", wf, array.w), ("length", length, array.l)):
            if abs(mine - drawn) > SIZE_AGREE * drawn:
                raise NetlistError(f"{name}'s {what} is {mine:.4g} m in the schematic and {drawn:.4g} m in the layout")
        if m * ng != array.arrays * array.fingers:
            raise NetlistError(f"{name} has {m * ng} fingers in the schematic (m={m}, ng={ng}) and "
                               f"{array.arrays} arrays of {array.fingers} in the layout ({array.prefix}nf, {array.prefix}arr)")
        junctions = array_junctions(array.fingers, wf)
        kept = " ".join(f"{key}={value}" for key, value in params.items()
                        if key not in ("w", "l", "ng", "m", "as", "ad", "ps", "pd"))
        names = tuple(f"{name}_{k}" for k in range(1, array.arrays + 1))
        area = "as={:.6g} ad={:.6g} ps={:.6g} pd={:.6g}".format(*junctions)
        out.append(f"* {name}: {m * ng} fingers as {array.arrays} drawn arrays of {array.fingers} (layout {array.prefix}nf, "
                   f"{array.prefix}arr), each one kit instance")
        for each in names:
            out.append(f"{each} {' '.join(nodes)} {cell} w={array.fingers * wf:.6g} l={length:.6g} "
                       f"ng={array.fingers} m=1 {kept} {area}".replace("  ", " "))
        done.append(Rewrite(device, current, m * ng, array, names, junctions))
    if not done:
        raise NetlistError(f"no RF MOS (rfmode=1) in {', '.join(cells)}: nothing to write as arrays")
    return "\n".join(out), done


def array_group(name):
    """The device group of a noise source's name, sides and arrays together: n.xdut.xcore.xpair.xm1a_2.nsg13_lv_nmos
    -> pair_m1, xdut.xbias.xrbs -> bias_rbs; a bench's own device (rportp) -> bench_rportp."""
    parts = [part for part in name.lower().split(".") if part.startswith("x")]
    if len(parts) < 2 or parts[0] != TOP:
        return "bench_" + name.lower().replace(".", "_")
    block = parts[-2][1:]
    device = re.sub(r"_\d+$", "", parts[-1][1:])
    if len(device) > 1 and device[-1] in "ab":
        device = device[:-1]
    return f"{block}_{device}"

