"""ngspice as a shared library, one session a process, through ctypes."""

import ctypes
import math
import os

LIBRARY = "/usr/local/lib/libngspice.so"


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_session = None


# stderr words of a failed command; warnings and notes pass
_ERROR_MARKS = ("error", "no such command", "too few args", "skipped", "aborted",
                "timestep too small")


def _is_error(line):
    stream, _, text = line.partition(" ")
    if stream == "stderr":
        return any(mark in text.lower() for mark in _ERROR_MARKS)
    return text.lstrip().startswith("Error")


class Ngspice:
    """The one ngspice session of this process; get it with session()."""

    def __init__(self, library=LIBRARY, log=None):
        if not os.path.exists(library):
            raise NgspiceError(f"no ngspice shared library at {library}")
        self._lib = ctypes.CDLL(library)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lines = []
        self.log = log
        self._exited = None
        # kept referenced: ngspice calls them for the whole session
        self._callbacks = (
            _SEND_CHAR(self._on_char), _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit), _SEND_DATA(0), _SEND_INIT(0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        status = self._lib.ngSpice_Init(*self._callbacks, None)
        if status != 0:
            raise NgspiceError(f"ngSpice_Init returned {status}")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = status
        return 0

    def command(self, text):
        """Run one control command; raise on any error line or a refused command."""
        first = len(self.lines)
        status = self._lib.ngSpice_Command(text.encode())
        new = self.lines[first:]
        bad = [line for line in new if _is_error(line)]
        if self._exited is not None:
            raise NgspiceError(f"ngspice exited ({self._exited}) on '{text}'")
        if status != 0 or bad:
            detail = "; ".join(bad[:3]) or f"returned {status}"
            raise NgspiceError(f"ngspice failed on '{text}': {detail}")
        return new

    def init_file(self, path):
        """Run the lines of a .spiceinit: the library reads none outside HOME or cwd."""
        with open(path) as f:
            for line in f:
                line = line.strip()
                if line and not line.startswith(("*", "#")):
                    self.command(line)

    def variable(self, name):
        """A control variable as echo prints it, or None when unset."""
        if self._echo(f"$?{name}") != "1":
            return None
        return self._echo(f"${name}")

    def _echo(self, text):
        out = [line.split(" ", 1)[1] for line in self.command(f"echo {text}")
               if line.startswith("stdout ")]
        return out[-1].strip() if out else ""

    def plot(self):
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector(self, name):
        """A real vector of the current plot as a list; raise if missing or garbled."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no vector {name} in plot {self.plot()}")
        vec = info.contents
        if vec.v_length <= 0 or not vec.v_realdata:
            raise NgspiceError(f"vector {name} is empty or not real")
        values = vec.v_realdata[:vec.v_length]
        if not all(math.isfinite(v) for v in values):
            raise NgspiceError(f"vector {name} holds a NaN or infinity")
        return values

    def tran(self, step, stop):
        """Run a transient; check that it made a new plot that reaches stop."""
        before = self.plot()
        self.command(f"tran {step} {stop}")
        after = self.plot()
        if not after.startswith("tran") or after == before:
            raise NgspiceError(f"tran {step} {stop} made no new plot")
        time = self.vector("time")
        if time[-1] < 0.999 * stop:
            raise NgspiceError(f"tran stopped at {time[-1]:.4g} s of {stop:.4g} s")
        return after


def session(log=None):
    """The process's ngspice; the library allows one instance."""
    global _session
    if _session is None:
        _session = Ngspice(log=log)
    elif log is not None:
        _session.log = log
    return _session
