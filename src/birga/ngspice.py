"""One ngspice session in this process, through the shared library libngspice.

A bench trims the die and then measures it in the same session, so that both see the same
mismatch draw, and the trim's temperature and supply are set with `option temp` and `alter`
(never `reset`, which would restore the deck's .temp). Everything ngspice prints goes to the
session's log file; lines that void a run are collected in `faults`.
"""

import ctypes
import ctypes.util
import math
import re
from pathlib import Path

from . import kit

# Lines after which a result is worthless. A failed measure is found by the caller, which knows its names.
# A 'singular matrix' warning is not among them: ngspice prints it on the way to gmin stepping, and
# only a failed stepping (below) or the transient fallback (FALLBACK) leaves the operating point in doubt.
FAULT = re.compile(r"^\s*(?:stderr\s+)?(Error\b|ERROR\b|Fatal\b|.*Timestep too small|.*simulation\(s\) aborted|"
                   r".*interrupted due to error|.*gmin stepping failed|.*source stepping failed|"
                   r".*Unable to open|.*no such vector|.*Too (?:few|many) parameters)", re.I)
FALLBACK = re.compile(r"Transient op", re.I)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SimulationError(RuntimeError):
    """ngspice failed, or reached its result by a way that leaves it in doubt."""


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """The library is loaded once a process; a process holds one session."""

    _lib = None

    def __init__(self, log_path):
        if Session._lib is not None:
            raise SimulationError("one ngspice session a process")
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        Session._lib = lib = ctypes.CDLL(name)
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.log = open(log_path, "w")
        self.lines = []          # every line printed since the last mark()
        self.faults = []         # lines matching FAULT, since the session began
        self.exited = None
        self._print, self._exit = _PRINT(self._on_print), _EXIT(self._on_exit)
        if lib.ngSpice_Init(self._print, None, self._exit, None, None, None, None) != 0:
            raise SimulationError("libngspice would not start")
        for line in kit.spiceinit_lines():
            self.command(line)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.log.write(line + "\n")
        self.lines.append(line)
        if FAULT.match(line) and not re.search(r"(?i)measure|meas\b", line):
            self.faults.append(line.strip())
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        if self.exited is not None:
            raise SimulationError(f"ngspice has exited ({self.exited}); see {self.log.name}")
        self._lib.ngSpice_Command(text.encode())
        self.log.flush()

    def mark(self):
        """Forget the printed lines so far; what follows is one step's output."""
        self.lines = []

    def check(self, step, temp=None):
        """Raise if ngspice failed in this step, fell back to a transient operating point, or ran at another temperature."""
        if self.faults:
            raise SimulationError(f"{step}: ngspice: {self.faults[0]}; see {self.log.name}")
        if any(FALLBACK.search(line) for line in self.lines):
            raise SimulationError(f"{step}: the operating point converged only by ngspice's transient fallback")
        temps = {float(found[1]) for line in self.lines if (found := TEMPERATURE.search(line))}
        if not temps:
            raise SimulationError(f"{step}: ngspice ran no analysis; see {self.log.name}")
        if temp is not None and any(abs(t - temp) > 0.01 for t in temps):
            raise SimulationError(f"{step}: ran at {sorted(temps)} C, not {temp:g} C")
        return temps

    def run(self, step, analysis, temp=None):
        # Earlier results are read before the next analysis; dropping their plots first keeps a long
        # session's memory flat (one AC point on the extracted core holds tens of MB).
        self.command("destroy all")
        self.mark()
        self.command(analysis)
        return self.check(step, temp)

    def source(self, path):
        self.mark()
        self.command(f"source {Path(path).resolve()}")
        if self.faults:
            raise SimulationError(f"loading {path}: {self.faults[0]}; see {self.log.name}")

    def vector(self, name):
        """A vector of the current plot as a list of floats, or of complex numbers for an AC or noise result."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no vector {name}")
        data = info.contents
        if data.real:
            values = [data.real[i] for i in range(data.length)]
        elif data.complex:
            values = [complex(data.complex[i].real, data.complex[i].imag) for i in range(data.length)]
        else:
            raise SimulationError(f"the vector {name} holds no data")
        if not all(math.isfinite(abs(value)) for value in values):
            raise SimulationError(f"the vector {name} holds a value that is not finite")
        return values

    def value(self, name):
        """The one value of a vector (an operating point's node voltage, a measure)."""
        values = self.vector(name)
        return values[0] if len(values) == 1 else values[-1]

    def show(self, device, params):
        """{param: value} of one device instance at the present operating point (or the last time
        point of a transient), read from ngspice's `show` table. An instance whose name holds brackets
        (xschem's bus copies, xmr2[3]) can't be probed as @name[param], which ngspice parses as an
        index, but `show` takes the name whole. Every parameter asked for must be printed."""
        self.mark()
        self.command(f"show {device} : {' '.join(params)}")
        found = {}
        for line in self.lines:
            words = line.split()
            if len(words) == 2 and words[0] in params:
                try:
                    found[words[0]] = float(words[1])
                except ValueError:
                    raise SimulationError(f"show {device}: {words[0]} reads {words[1]!r}") from None
        missing = [param for param in params if param not in found]
        if missing:
            raise SimulationError(f"show {device} gave no {', '.join(missing)}; see {self.log.name}")
        if not all(math.isfinite(value) for value in found.values()):
            raise SimulationError(f"show {device}: a value that is not finite")
        return found

    def vectors(self):
        """The names of the vectors in the current plot."""
        self.mark()
        self.command("display")
        return [found[1] for line in self.lines if (found := re.match(r"\s*(\S+)\s*:\s", line))
                and found[1] not in ("Title", "Name", "Date")]

    def close(self):
        self.log.close()
