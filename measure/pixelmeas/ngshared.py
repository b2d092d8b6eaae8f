"""ngspice as a shared library, for benches that steer a transient while it runs."""
import ctypes
import os
import pathlib
import re

LIBRARY = "libngspice.so"

# ngspice reports these on its error stream; notes about gmin stepping or a paused run are not failures
FAILURE = re.compile(r"error|too small|aborted|singular|no convergence|not found|unknown", re.I)


class SimulationError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice instance per process: the library keeps its state in globals."""

    def __init__(self, log=None, library=LIBRARY):
        self._lib = ctypes.CDLL(library)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._log = log
        self._failures = []
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self._now = None
        self._init()

    def _init(self):
        # the shared library reads no .spiceinit, so the one set up for this run is replayed
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            return
        path = pathlib.Path(folder) / ".spiceinit"
        if not path.is_file():
            return
        for line in path.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        if self._log:
            self._log.write(line + "\n")
        if line.startswith("stderr") and FAILURE.search(line):
            self._failures.append(line[len("stderr "):])
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self._failures.append(f"ngspice stopped with status {status}")
        return 0

    def command(self, text):
        self._failures = []
        code = self._lib.ngSpice_Command(text.encode())
        if code or self._failures:
            reasons = "; ".join(self._failures) or f"returned {code}"
            raise SimulationError(f"'{text}': {reasons}")

    def load(self, deck):
        self.command(f"source {pathlib.Path(deck).resolve()}")
        self._now = None

    def run_to(self, stop, step=1e-9, tmax=100e-9, end=1e-3):
        """Run the transient to `stop`, from the start or from where it paused."""
        if self._now is not None and stop <= self._now:
            raise ValueError(f"{stop} is not after {self._now}")
        self.command("delete all")
        self.command(f"stop when time = {stop:.9e}")
        if self._now is None:
            self.command(f"tran {step:.3e} {end:.3e} 0 {tmax:.3e}")
        else:
            self.command("resume")
        reached = self.vector("time")[-1]
        if abs(reached - stop) > 1e-12:
            raise SimulationError(f"the transient stopped at {reached:.6e} s, not at {stop:.6e} s")
        self._now = stop

    @property
    def now(self):
        return self._now

    def vector(self, name):
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"no vector {name}")
        vector = pointer.contents
        if not vector.realdata or vector.length < 1:
            raise SimulationError(f"vector {name} has no real data")
        return vector.realdata[:vector.length]

    def pwl(self, source, points):
        """Give a pwl source new corners, as (time, value) pairs."""
        if len(points) < 1 or any(b[0] < a[0] for a, b in zip(points, points[1:])):
            raise ValueError("pwl corners must be in time order")
        # a corner at the paused time itself is a break point that the resumed step cannot take
        if self._now is not None and points[0][0] <= self._now:
            raise ValueError(f"the first pwl corner must come after {self._now:.6e} s")
        corners = " ".join(f"{time:.12e} {value:.9e}" for time, value in points)
        self.command(f"alter @{source}[pwl] = [ {corners} ]")
