import ctypes
import ctypes.util
import hashlib
import os
import re
from pathlib import Path

import numpy as np

from . import IscorrError, cache, kit

LIBRARY_PLACES = ("/usr/local/lib/libngspice.so.0", "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")
ERROR_LINE = re.compile(r"(?i)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                        r"no such command|unable to open|could not find|undefined parameter|"
                        r"is not a valid .* line|too (few|many) parameters|can't evaluate|singular matrix|"
                        r"measure .*failed|gmin stepping failed|source stepping failed")
INCLUDE = re.compile(r"""(?im)^[ \t]*\.(?:include|inc|lib(?=[ \t]+\S+[ \t]+\S))\w*[ \t]+['"]?([^'"\s]+)['"]?""")


class SimulationError(IscorrError):
    pass


def library_path():
    for place in LIBRARY_PLACES:
        if Path(place).exists():
            return Path(place)
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise IscorrError("libngspice is not installed")
    return Path(found)


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def expand(path, seen=None):
    """A file's text with every .include and .lib it names read in, for the cache key."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text(errors="replace")
    return _read_in(text, path, seen)


def _read_in(text, source, seen):
    # The key holds each included file's text in place of its path, so that a copy of the project in
    # another folder (a planted fault's copy, a CI clone) meets the same cache entries.
    parts = [INCLUDE.sub(lambda match: match[0].replace(match[1], "<included>"), text)]
    for match in INCLUDE.finditer(text):
        name = Path(match[1])
        other = name if name.is_absolute() else source.parent / name
        if not other.is_file():
            raise IscorrError(f"{source} includes {match[1]}, which does not exist")
        parts.append(expand(other, seen))
    return "".join(parts)


def expand_deck(text):
    for match in INCLUDE.finditer(text):
        name = Path(match[1])
        if not name.is_absolute():
            raise IscorrError(f"a deck names {match[1]} by a relative path; decks use absolute paths")
        if not name.is_file():
            raise IscorrError(f"a deck includes {name}, which does not exist")
    return _read_in(text, Path("the deck"), set())


class Session:
    """One libngspice session. The library keeps global state, so a process holds at most one."""

    _lib = None

    def __init__(self, folder, label="", root=Path(".")):
        if Session._lib is not None:
            raise IscorrError("a process holds one ngspice session")
        self.label, self.root = label, Path(root)
        self.lines, self.exited = [], False
        # The session reads an empty start-up file of its own: the kit's reads $PDK, which names another kit
        # here, and ngSpice_nospiceinit crashes this build of the library when called before ngSpice_Init.
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("* iscorr session\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        path = library_path()
        lib = ctypes.CDLL(str(path))
        Session._lib = lib
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._callbacks = (SEND_CHAR(self._print), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit))
        lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.library = hashlib.sha256(path.read_bytes()).hexdigest()
        self.osdi = []
        self.command("set num_threads=1")
        self.command("set ngbehavior=spice3")
        for osdi in kit.osdi_files():
            self.command(f"osdi {osdi}")
            self.osdi.append(hashlib.sha256(osdi.read_bytes()).hexdigest())
        self.command("version")
        self.version = next((line for line in self.lines if "ngspice-" in line), "ngspice")
        self.loaded = None
        self.runs = 0

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.lines.append(f"ngspice asked to exit with status {status}")
        return status

    def _errors(self, start):
        return [line.strip() for line in self.lines[start:] if ERROR_LINE.search(line)]

    def command(self, text, what=""):
        start = len(self.lines)
        Session._lib.ngSpice_Command(text.encode())
        failed = self._errors(start)
        if self.exited or failed:
            raise SimulationError(f"{self.label}{what}: ngspice: {(failed or self.lines[-1:])[0]}")

    def load(self, deck, what=""):
        if self.loaded == deck:
            return
        lines = deck.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        Session._lib.ngSpice_Circ(array)
        failed = self._errors(start)
        if self.exited or failed:
            self.loaded = None
            raise SimulationError(f"{self.label}{what}: ngspice: {(failed or self.lines[-1:])[0]}")
        self.loaded = deck

    def vector(self, plot, name):
        pointer = Session._lib.ngGet_Vec_Info(f"{plot}.{name}".encode())
        if not pointer:
            return None
        info = pointer.contents
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        if info.complex:
            pairs = np.ctypeslib.as_array(info.complex, shape=(info.length * 2,)).copy()
            return pairs[0::2] + 1j * pairs[1::2]
        return None

    def simulate(self, deck, commands, vectors, what="", corner=""):
        """Run one point: the deck, then the alter lines and the analysis. Every altered value is set by every point."""
        name = cache.key([expand_deck(deck), *commands, *vectors, corner, self.library, *self.osdi])
        found = cache.load(name, self.root, vectors)
        if found is not None:
            return found
        self.load(deck, what)
        start = len(self.lines)
        for line in commands:
            self.command(line, what)
        plot = Session._lib.ngSpice_CurPlot().decode()
        result = {}
        for vector in vectors:
            values = self.vector(plot, vector)
            if values is None:
                raise SimulationError(f"{self.label}{what}: ngspice wrote no vector {vector}")
            if not np.all(np.isfinite(values)):
                raise SimulationError(f"{self.label}{what}: vector {vector} holds NaN or inf")
            result[vector] = values
        failed = self._errors(start)
        if failed:
            raise SimulationError(f"{self.label}{what}: ngspice: {failed[0]}")
        self.command(f"destroy {plot}", what)
        self.runs += 1
        cache.store(name, result, self.root)
        return result

    def log(self):
        return "".join(line if line.endswith("\n") else line + "\n" for line in self.lines)

