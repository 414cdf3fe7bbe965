"""The kit's model headers and the ngspice start-up lines, for the project's own runs.

signoff supplies both to the benches it runs ($SIGNOFF_HEADER, $SPICE_USERINIT_DIR); these
functions give the same kind of header for a run by hand, from a corner of the locked limits.
"""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "birga.limits.toml"
CONFIG = ROOT / "signoff" / "birga.toml"
CORE_SPICE = ROOT / "design" / "spice" / "core.spice"


# ---------------------------------------------------------------------------------------------
# The macro's leaves: one list, read by every driver (the benches by hand, make sim, the curves, the
# sweep, the technique study, the crossings), taken from what signoff hands the benches: the cells of
# signoff/birga.toml's [library], with core (a SPICE level, drawn) standing for the leaves that
# design/spice/core.spice instantiates. A block added to birga.spice and to the configuration reaches
# every driver at once (R36).

def macro_cells(config=CONFIG):
    """The macro's blocks as signoff hands them to the benches: [library] cells of the configuration."""
    cells = tomllib.loads(Path(config).read_text()).get("library", {}).get("cells")
    if not (isinstance(cells, list) and cells and all(isinstance(cell, str) and cell for cell in cells)):
        raise RuntimeError(f"{config} lists no [library] cells")
    return tuple(cells)


def drawn_cells(config=CONFIG):
    """The cells that the configuration signs off as drawn: a [[cell]] entry with a layout key."""
    entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    return tuple(entry["name"] for entry in entries if entry.get("layout"))


def core_leaves(core_spice=CORE_SPICE):
    """The leaves core is made of: the subcircuit of each instance line of .subckt core, in order."""
    from .netlist import subcircuits
    found = subcircuits(Path(core_spice).read_text()).get("core")
    if found is None:
        raise RuntimeError(f"{core_spice} holds no .subckt core")
    leaves = [[word for word in line.split() if "=" not in word][-1] for line in found[1] if line.lower().startswith("x")]
    if not leaves:
        raise RuntimeError(f"{core_spice}: core instantiates no leaf")
    return tuple(leaves)


def leaves(config=CONFIG, core_spice=CORE_SPICE):
    """Every leaf of the macro, each an xschem schematic netlisted to build/netlist/LEAF.spice."""
    out = []
    for cell in macro_cells(config):
        out += core_leaves(core_spice) if cell == "core" else [cell]
    return tuple(out)


def cell_files(view, config=CONFIG, core_spice=CORE_SPICE):
    """The netlists that make up the macro's blocks in a view: "schematic", every leaf's netlist
    (build/netlist); "extracted", each drawn cell's extraction (build/extracted, signoff extract) and
    the other cells' schematics, as signoff hands them to the benches."""
    if view == "schematic":
        return tuple(ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in leaves(config, core_spice))
    if view == "extracted":
        drawn = drawn_cells(config)
        return tuple(ROOT / "build" / ("extracted" if cell in drawn else "netlist") / f"{cell}.spice"
                     for cell in macro_cells(config))
    raise RuntimeError(f"there is no view {view!r}: schematic or extracted")


def cells_text(view, config=CONFIG, core_spice=CORE_SPICE):
    """The netlists of cell_files joined, each checked to be there."""
    parts = []
    for path in cell_files(view, config, core_spice):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run make netlist" + (" extract" if "extracted" in path.parts else ""))
        parts.append(path.read_text())
    return "\n".join(parts)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT must hold ihp-sg13g2")
    return Path(root)


def corners():
    """{name: corner table} of the specification's corners."""
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def corner(name):
    """A corner of the specification, or one of the crossings outside it (birga.crossings)."""
    from . import crossings
    table = {**crossings.CROSSINGS, **corners()}
    try:
        return table[name]
    except KeyError:
        raise RuntimeError(f"there is no corner or crossing {name}; there are {', '.join(table)}") from None


def header(name, seed=None, options="method=gear reltol=1e-4"):
    """The model libraries, temperature and supply of one corner; a seed draws one mismatch sample."""
    table = corner(name)
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = table["process"]
    parts = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
             "RES": f"res_{table.get('res', 'typ')}{end}", "CAP": f"cap_{table.get('cap', 'typ')}{end}",
             "HBT": f"hbt_{table.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in parts.items()]
    lines += [f".option seed={seed or 1} {options}", f".temp {table['temp']}", f".param vdd={table['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit_lines():
    """The start-up lines of an ngspice run: one thread, and the kit's compiled device models."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and Path(given, ".spiceinit").is_file():
        return [line.strip() for line in Path(given, ".spiceinit").read_text().split("\n")
                if line.strip() and not line.lstrip().startswith("*")]
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
