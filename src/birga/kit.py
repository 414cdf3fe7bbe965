"""The kit's model headers and the ngspice start-up lines, for the project's own runs.

signoff supplies both to the benches it runs ($SIGNOFF_HEADER, $SPICE_USERINIT_DIR); these
functions give the same kind of header for a run by hand, from a corner of the locked limits.
"""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "birga.limits.toml"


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
