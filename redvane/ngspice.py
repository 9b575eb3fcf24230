"""A small ctypes binding of libngspice, so that all runs of one die share one circuit and its mismatch draw."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.c_void_p
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Messages after which the results of a run are worthless
FATAL = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"could not find|unable to open|no such vector|too (few|many) parameters|"
                   r"no such command|command '\w+' skipped|no such device")


def _library_path():
    for candidate in (os.environ.get("NGSPICE_LIBRARY"), "/usr/local/lib/libngspice.so", ctypes.util.find_library("ngspice")):
        if candidate and Path(candidate).exists():
            return candidate
    raise SimulationError("libngspice was not found (set NGSPICE_LIBRARY)")


class Session:
    """One ngspice instance. Only one can live in a process, because libngspice keeps global state."""

    _library = None

    def __init__(self, log=None):
        if Session._library is None:
            Session._library = ctypes.CDLL(_library_path())
        self.lib = Session._library
        self.lines = []
        self.log = open(log, "a") if log else None
        self.exited = False
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *_: 0),
                           _CONTROLLED_EXIT(self._on_exit), _BG_RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT, ctypes.c_void_p, ctypes.c_void_p, _BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, self._callbacks[3], None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command and fail on any error that ngspice prints for it."""
        start = len(self.lines)
        self.lib.ngSpice_Command(text.encode())
        if self.exited:
            raise SimulationError(f"ngspice exited during '{text}'")
        out = self.lines[start:]
        self.check(out, f"running '{text}'")
        return out

    def load(self, deck_text):
        """Load a whole deck (title line first). A .control section in it runs as the deck loads."""
        lines = [line for line in deck_text.split("\n")]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        self.lib.ngSpice_Circ(array)
        self.check(self.lines[start:], "loading the circuit")

    def check(self, lines, what):
        bad = [line for line in lines if FATAL.search(line)]
        if bad:
            raise SimulationError(f"ngspice failed while {what}: {bad[0].strip()}")

    def run(self, analysis):
        """Run an analysis such as 'tran 1n 20u' and fail on any error message."""
        out = self.command(analysis)
        if not self.vector_names():
            raise SimulationError(f"'{analysis}' produced no vectors")
        return out

    def vector_names(self):
        plot = self.lib.ngSpice_CurPlot()
        array = self.lib.ngSpice_AllVecs(plot)
        if not array:
            return []
        found, index = [], 0
        while array[index]:
            found.append(array[index].decode())
            index += 1
        return found

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata:
            raise SimulationError(f"no real vector {name} in the last run")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()

    def complex_vector(self, name):
        """A vector of an AC run as complex numbers."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name} in the last run")
        length = info.contents.length
        if info.contents.compdata:
            # ngcomplex_t is a pair of doubles, real first
            pairs = ctypes.cast(info.contents.compdata, ctypes.POINTER(ctypes.c_double))
            values = np.ctypeslib.as_array(pairs, shape=(2 * length,)).copy()
            return values[0::2] + 1j * values[1::2]
        if info.contents.realdata:
            return np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).astype(complex)
        raise SimulationError(f"vector {name} holds no data")

    def close(self):
        if self.log:
            self.log.close()
