"""ngspice as a shared library (libngspice of ngspice 45), one instance a process, driven by commands."""

import ctypes
import os
import re
from pathlib import Path

import numpy as np

from micawave import ngspice

LIBRARY = "libngspice.so.0"


class SharedError(ngspice.SpiceError):
    """A library that cannot be loaded, a command that ngspice refuses, or a run that ngspice ended."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Output of the library that ends a run, beside the error lines of a batch run
ENDED = re.compile(r"(no simulations run|run simulation\(s\) aborted)",
                   re.IGNORECASE)


class _Library:
    """The library of this process, initialised once with the kit's models.

    libngspice keeps one circuit and one state a process, and a second initialisation loses the
    kit's OSDI models, so a process loads and initialises it once and a pool runs one process a
    worker.
    """

    current = None

    def __init__(self, kit, library):
        self.kit, self.name = kit, library
        self.output = []
        self.exited = None
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda text, ident, user: 0), _EXIT(self._exit),
                           _RUNNING(lambda running, ident, user: 0))
        try:
            self.handle = ctypes.CDLL(str(library))
        except OSError as error:
            raise SharedError(f"no libngspice ({library}): {error}") from None
        self.handle.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                             _RUNNING, ctypes.c_void_p]
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        os.environ["OMP_NUM_THREADS"] = "1"
        status = self.handle.ngSpice_Init(*self._callbacks[:3], None, None, self._callbacks[3], None)
        if status != 0:
            raise SharedError(f"ngSpice_Init returned {status}")
        self.command("set num_threads=1", "the start")
        # The kit's own start-up file, whose quoted paths the library does not expand as a batch run does
        os.environ.setdefault("PDK", kit)
        for line in ngspice.kit_spiceinit(kit).read_text().splitlines():
            line = line.strip()
            if line.startswith("osdi"):
                self.command(os.path.expandvars(line).replace("'", ""), "the start")
            elif line and not line.startswith("*"):
                self.command(line, "the start")

    @classmethod
    def get(cls, kit, library):
        if cls.current is None:
            cls.current = cls(kit, library)
        elif (cls.current.kit, cls.current.name) != (kit, library):
            raise SharedError(f"this process holds libngspice {cls.current.name} for {cls.current.kit}, "
                              f"not {library} for {kit}")
        return cls.current

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            line = line.removeprefix(prefix)
        self.output.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text, where):
        """Run one command and return what ngspice printed; an error line or an exit raises."""
        if self.exited is not None:
            raise SharedError(f"{where}: ngspice has exited with status {self.exited}")
        start = len(self.output)
        status = self.handle.ngSpice_Command(text.encode())
        printed = self.output[start:]
        if self.exited is not None:
            raise SharedError(f"{where}: ngspice exited with status {self.exited} on {text!r}: "
                              f"{' / '.join(line.strip() for line in printed[-3:])}")
        for line in printed:
            if ngspice.ERROR_LINES.search(line) or ENDED.search(line) or "unknown model type" in line.lower():
                raise SharedError(f"{where}: ngspice said on {text!r}: {line.strip()}")
        if status != 0:
            raise SharedError(f"{where}: ngspice returned {status} on {text!r}")
        return printed


class Session:
    """One run in its folder on the library of this process: a deck, commands and its vectors."""

    def __init__(self, folder, kit=ngspice.KIT, library=LIBRARY):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.library = _Library.get(kit, library)
        self.started = False
        self.command("destroy all")

    @property
    def output(self):
        return self.library.output

    def command(self, text):
        return self.library.command(text, self.folder)

    def load(self, deck, name="deck.sp"):
        """Write the deck into the run folder and read it as the only circuit. Its includes are read
        from the run folder."""
        path = (self.folder / name).resolve()
        path.write_text(deck)
        self.command("remcirc")
        self.command(f"source {path}")
        self.started = False

    def vector(self, name):
        """A real vector of the current plot as a numpy array, copied."""
        info = self.library.handle.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 0:
            raise SharedError(f"{self.folder}: no real vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def run_until(self, time, analysis):
        """Start the analysis, or resume it, until it stops at time."""
        self.command(f"stop when time = {time:.15g}")
        if self.started:
            self.command("resume")
        else:
            self.command(analysis)
            self.started = True
