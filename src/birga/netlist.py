"""Birga's MOS devices as the benches probe them, read from the netlist a bench simulates.

The benches take device figures (Vds - Vdsat, the boost's share of the current) from ngspice by
instance path. Once the core is drawn, its extracted netlist is flat and its devices are renamed,
but its nets keep the schematic's names with the hierarchy written into them (pair's g1a becomes
xpair_g1a). So a device is found by its nets, and the same names serve the schematic: this module
flattens the schematic's core (pair and boost under core) the way the extraction names it.

    devices(text) -> [Device]     every sg13_lv MOS of the blocks under birga
    find(devices, block, d=, g=, s=) -> the devices of that block on those nets

A line it cannot read, a subcircuit missing under core, or no MOS at all is an error (NetlistError),
never a silent skip.
"""

import dataclasses
import re

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Where each block sits under the bench's instance of birga (design/spice/birga.spice, core.spice).
TOP = "xdut"
PLACES = {"core": "xcore", "bias": "xbias", "buffer": "xbuf"}
CORE_PARTS = {"pair": "xpair", "boost": "xboost"}


class NetlistError(ValueError):
    """The netlist can't give the devices."""


@dataclasses.dataclass(frozen=True)
class Device:
    block: str      # core, bias or buffer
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
    """Every sg13_lv MOS of core (flattened), bias and buffer in a bench's netlist."""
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
