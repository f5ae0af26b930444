import ctypes
import ctypes.util
import hashlib
import math
import os
import re
import threading
import time
from pathlib import Path

import numpy as np

from . import IscorrError, cache, kit, playback

LIBRARY_PLACES = ("/usr/local/lib/libngspice.so.0", "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")
ERROR_LINE = re.compile(r"(?i)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                        r"no such command|unable to open|could not find|undefined parameter|"
                        r"is not a valid .* line|too (few|many) parameters|can't evaluate|singular matrix|"
                        r"measure .*failed|gmin stepping failed|source stepping failed")
FACTOR = 50
STEP_CALLS = 1000
POLL = 0.05
ANALYSES = ("tran", "dc", "ac", "op")
UNBOUNDED = ("run", "resume", "noise", "tf", "pz", "sens", "disto", "pss", "sp")
HALTED = "halted after"
INCLUDE = re.compile(r"""(?im)^[ \t]*\.(?:include|inc|lib(?=[ \t]+\S+[ \t]+\S))\w*[ \t]+['"]?([^'"\s]+)['"]?""")


class SimulationError(IscorrError):
    pass


class StuckSessionError(IscorrError):
    """A session whose background thread could not be halted, which refuses every later analysis. It is the
    session's failure and never the deck's or the model's, so it is no SimulationError."""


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
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
GET_SYNC_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_int,
                                 ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def stop_reason(error):
    """How a run that another step may cure ended, or None for any other error, a stuck session's among them."""
    if not isinstance(error, SimulationError):
        return None
    text = str(error)
    if "Timestep too small" in text:
        return "stops with 'Timestep too small'"
    if HALTED in text:
        return "is " + text[text.index(HALTED):]
    return None


class Profile:
    """A maximum step of fine inside each span and of coarse elsewhere, for one transient analysis.

    ngspice keeps one maximum step for a whole analysis and does not read it again on resume, so the session caps
    each step through the synchronisation callback of the shared library instead."""

    def __init__(self, fine, coarse, spans):
        if not (fine > 0 and coarse >= fine):
            raise IscorrError(f"a step profile needs 0 < fine <= coarse, got {fine:g} and {coarse:g}")
        spans = sorted((float(start), float(stop)) for start, stop in spans)
        if any(stop <= start for start, stop in spans):
            raise IscorrError("a span of a step profile ends before it starts")
        merged = []
        for start, stop in spans:
            if merged and start <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
            else:
                merged.append((start, stop))
        self.fine, self.coarse, self.spans = float(fine), float(coarse), merged

    def text(self):
        return f"fine {self.fine:.6g} coarse {self.coarse:.6g} spans " + " ".join(f"{a:.6g}:{b:.6g}" for a, b in self.spans)

    def points(self, stop):
        """The time points that the maximum steps alone ask for up to stop."""
        inside = sum(max(0.0, min(b, stop) - a) for a, b in self.spans if a < stop)
        return inside / self.fine + (stop - inside) / self.coarse

    def limit(self, now, delta):
        """The step from now: at most fine inside a span, and no step that passes the start of one."""
        for start, stop in self.spans:
            if now + delta <= start:
                break
            if now >= stop:
                continue
            if now >= start:
                return min(delta, self.fine)
            return min(delta, max(start - now, self.fine))
        return delta


def _value(word, line):
    try:
        return playback._number(word)
    except IscorrError:
        raise IscorrError(f"cannot read {word} in the analysis '{line}'") from None


def _sweep_points(start, stop, step, line):
    if step == 0 or (stop - start) / step < 0:
        raise IscorrError(f"the sweep of '{line}' does not reach its stop")
    return math.floor((stop - start) / step + 1e-9) + 1


def nominal(line):
    """(points, unit) that an analysis line asks for, or None for a command that runs no analysis."""
    words = line.split()
    kind = words[0].lower() if words else ""
    if kind in UNBOUNDED:
        raise IscorrError(f"'{line}' runs an analysis that has no ceiling on its points")
    if kind not in ANALYSES:
        return None
    if kind == "op":
        return 1, "point"
    numbers = [word for word in words[1:] if word.lower() != "uic"]
    if kind == "tran":
        if len(numbers) < 2:
            raise IscorrError(f"the analysis '{line}' needs a step and a stop time")
        values = [_value(word, line) for word in numbers[:4]]
        step, stop = values[0], values[1]
        start = values[2] if len(values) > 2 else 0.0
        # without tmax, ngspice's own largest step
        largest = values[3] if len(values) > 3 and values[3] > 0 else min(step, (stop - start) / 50)
        if not (stop > 0 and largest > 0):
            raise IscorrError(f"the analysis '{line}' has no positive stop time and step")
        return stop / largest, "stop / step"
    if kind == "dc":
        if len(numbers) not in (4, 8):
            raise IscorrError(f"the analysis '{line}' needs a source, start, stop and step for each sweep")
        points = 1
        for first in range(0, len(numbers), 4):
            start, stop, step = (_value(word, line) for word in numbers[first + 1:first + 4])
            points *= _sweep_points(start, stop, step, line)
        return points, "sweep points"
    if len(numbers) != 4 or numbers[0].lower() not in ("lin", "dec", "oct"):
        raise IscorrError(f"the analysis '{line}' needs lin, dec or oct, a count and two frequencies")
    count, low, high = (_value(word, line) for word in numbers[1:])
    if not (count >= 1 and 0 < low <= high):
        raise IscorrError(f"the analysis '{line}' has no frequencies to sweep")
    scale = numbers[0].lower()
    if scale == "lin":
        return int(count), "sweep points"
    span = math.log10(high / low) if scale == "dec" else math.log2(high / low)
    return math.floor(count * span + 1e-9) + 1, "sweep points"


def ceiling(line, profile=None):
    """(ceiling, points asked for, unit) of an analysis line, or None for a command that runs no analysis."""
    asked = nominal(line)
    if asked is None:
        return None
    if profile is not None and line.split()[0].lower() == "tran":
        stop = _value(line.split()[2], line)
        asked = (profile.points(stop), "points of the step profile")
    # stop / step of a round ratio comes out a rounding error above it, as 2e-8 / 1e-11 does
    return math.ceil(FACTOR * asked[0] * (1 - 1e-12)), *asked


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


def holds_line(text):
    """Whether a deck, with its included files read in, holds a lossless transmission line."""
    return playback.line_delay(text) is not None


def expand_deck(text):
    for match in INCLUDE.finditer(text):
        name = Path(match[1])
        if not name.is_absolute():
            raise IscorrError(f"a deck names {match[1]} by a relative path; decks use absolute paths")
        if not name.is_file():
            raise IscorrError(f"a deck includes {name}, which does not exist")
    return _read_in(text, Path("the deck"), set())


class Session:
    """The one libngspice session of a process, since the library keeps global state."""

    _lib = None

    def __init__(self, folder, label="", root=Path(".")):
        if Session._lib is not None:
            raise IscorrError("a process holds one ngspice session")
        self.label, self.root, self.folder = label, Path(root), Path(folder)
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
        lib.ngSpice_running.restype = ctypes.c_bool
        ctypes.pythonapi.PyGILState_Ensure.restype = ctypes.c_int
        ctypes.pythonapi.PyGILState_Release.argtypes = [ctypes.c_int]
        self.points, self.ceiling, self.finished, self.stuck, self.held = 0, math.inf, True, "", None
        self.profile, self.stop, self.analyses = None, None, []
        self.calls, self.first_calls, self.most_calls, self.call_bound, self.passed = 0, None, 0, math.inf, None
        self.wake = threading.Event()
        self._callbacks = (SEND_CHAR(self._print), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit), SEND_DATA(self._data),
                           SEND_INIT_DATA(lambda *_: 0), BACKGROUND(self._background))
        lib.ngSpice_Init(*self._callbacks, None)
        # The library cannot be told to stop synchronising: a null callback leaves it calling a null pointer.
        self._sync = GET_SYNC_DATA(self._step)
        self._ident = ctypes.c_int(0)
        lib.ngSpice_Init_Sync(None, None, self._sync, ctypes.byref(self._ident), None)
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

    def _data(self, _values, _count, _ident, _user):
        # called once per accepted time point, or per sweep point, from the background thread
        if self.points == 0:
            self.first_calls = self.calls
        self.most_calls = max(self.most_calls, self.calls)
        self.calls = 0
        self.points += 1
        if self.points > self.ceiling:
            self.wake.set()
        return 0

    def _step(self, now, delta, _old, _redo, _ident, location, _user):
        # Called before each step (location 0) and after it (location 1), and a non-zero return would redo the step.
        # Once synchronised, the library shortens a step that passes its stop time to end 1.1 delmin short of it, and
        # the step left then stops the run with 'Timestep too small'. Its stop time can lie an ulp or two from the
        # one read here, so every step ends at least four ulps before the stop, which the library takes as the end.
        self.calls += 1
        if self.calls > self.call_bound or self.passed is not None:
            # Past the bound every step is zero. bg_halt cannot stop ngspice's transient operating point, and a step
            # of zero ends it, like any transient, with 'Timestep too small'.
            if self.passed is None:
                self.passed = self.points
            delta[0] = 0.0
            return 0
        step = delta[0]
        if location == 0 and self.profile is not None:
            step = self.profile.limit(now, step)
        if self.stop is not None:
            end = self.stop - 4 * math.ulp(self.stop)
            if now < end and now + step > end:
                step = end - now
                while now + step > end:
                    step = math.nextafter(step, 0.0)
        delta[0] = step
        return 0

    def _background(self, exited, _ident, _user):
        # This build passes whether the thread has exited, the reverse of what sharedspice.h says. The thread keeps
        # one Python thread state for its run: otherwise ctypes makes one for each accepted point, which took
        # 20 us a point and more than doubled the run time of a model deck.
        if not exited:
            self.held = ctypes.pythonapi.PyGILState_Ensure()
            return 0
        if self.held is not None:
            ctypes.pythonapi.PyGILState_Release(self.held)
            self.held = None
        self.finished = True
        self.wake.set()
        return 0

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

    def refuse_if_stuck(self, line, what=""):
        if self.stuck:
            raise StuckSessionError(f"{self.label}{what}: the session cannot run '{line}': {self.stuck}")

    def discard(self, what=""):
        """Remove the circuit after a failed or halted run, so that the next run loads its deck afresh."""
        # A halted sweep leaves its source at the last swept value, and a transient on a lossless line must not run
        # on the circuit that another transient has left, so no run meets the circuit of a failed one.
        if self.loaded is None or self.exited:
            self.loaded = None
            return
        self.loaded = None
        self.command("remcirc", what)

    def analysis_time(self):
        """ngspice's own total analysis time of the loaded circuit in seconds."""
        start = len(self.lines)
        self.command("rusage time")
        found = [ANALYSIS_TIME.search(line) for line in self.lines[start:]]
        found = [match for match in found if match]
        if not found:
            raise SimulationError(f"{self.label}: ngspice printed no analysis time")
        del self.lines[start:]
        return float(found[-1][1])

    def analyse(self, line, what="", profile=None):
        """Run one analysis in ngspice's background thread and halt it once its points pass the ceiling or its step
        callback calls without a point pass their bound."""
        limit, asked, unit = ceiling(line, profile)
        self.refuse_if_stuck(line, what)
        lib = Session._lib
        before = lib.ngSpice_CurPlot().decode()
        own = self.analysis_time()
        wall = time.perf_counter()
        start = len(self.lines)
        self.points, self.ceiling, self.finished = 0, limit, False
        bound = STEP_CALLS
        self.calls, self.first_calls, self.most_calls, self.call_bound, self.passed = 0, None, 0, bound, None
        if line.split()[0].lower() == "tran":
            self.profile, self.stop = profile, _value(line.split()[2], line)
        self.wake.clear()
        lib.ngSpice_Command(f"bg_{line}".encode())
        refused = [text for text in self.lines[start:] if "cannot execute" in text]
        if refused:
            raise SimulationError(f"{self.label}{what}: ngspice: {refused[0].strip()}")
        halting = False
        while not self.finished and not self.exited:
            self.wake.wait(POLL)
            # past the ceiling, or a thread that steps of zero have not ended
            if (self.points > limit or self.calls > 2 * bound) and not halting:
                # This build's bg_halt returns before the thread has reported its exit, so the loop waits on.
                halting = True
                lib.ngSpice_Command(b"bg_halt")
                self.wake.clear()
                if lib.ngSpice_running():
                    self.stuck = f"'{line}' could not be halted after {self.points} points"
                    raise StuckSessionError(f"{self.label}{what}: {self.stuck}")
        self.profile, self.stop = None, None
        points, failed = self.points, self._errors(start)
        first = self.calls if self.first_calls is None else self.first_calls
        most = max(self.most_calls, self.calls)
        counted = f"{first} step calls before the first point and at most {most} between points"
        record = {"what": what, "line": line, "points": points, "wall": time.perf_counter() - wall,
                  "calls_before_first_point": first, "most_calls_between_points": most}
        if not self.exited:
            record["seconds"] = self.analysis_time() - own
        self.analyses.append(record)
        passed = self.passed
        if points <= limit and passed is None and not failed and not self.exited:
            self.lines.append(f"iscorr: {what}: {line}: {points} points, {points / asked:.4g} x {unit}, ceiling {limit}, {counted}")
            return
        plot = lib.ngSpice_CurPlot().decode()
        reached = ""
        if plot != before:
            if line.split()[0].lower() == "tran":
                times = self.vector(plot, "time")
                reached = f" at t = {times[-1]:.4g} s" if times is not None and len(times) else ""
            self.command(f"destroy {plot}", what)
        self.discard(what)
        if points <= limit and passed is None:
            raise SimulationError(f"{self.label}{what}: ngspice: {(failed or self.lines[-1:])[0]}")
        kind = "accepted time points" if line.split()[0].lower() == "tran" else "points"
        if points > limit:
            reason = f"{HALTED} {points} {kind}{reached}, past the ceiling of {limit} ({FACTOR:g} x {unit}, with {unit} = {asked:.6g})"
        else:
            since = "before the first point" if passed == 0 else f"since point {passed}"
            reason = f"{HALTED} {bound + 1} calls of the step callback {since}{reached}, past the bound of {bound} calls without a point"
        self.lines.append(f"iscorr: {what}: {line}: {reason}; {counted}")
        raise SimulationError(f"{self.label}{what}: {reason}")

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

    def simulate(self, deck, commands, vectors, what="", corner="", profile=None):
        """The deck, then its alter lines and analysis; every point sets every altered value. A profile caps the
        step of the transient analysis."""
        try:
            return self._simulate(deck, commands, vectors, what, corner, profile)
        except SimulationError:
            self.discard(what)
            raise

    def _simulate(self, deck, commands, vectors, what, corner, profile):
        expanded = expand_deck(deck)
        name = cache.key([expanded, *commands, *vectors, corner, self.library, *self.osdi,
                          *([profile.text()] if profile is not None else [])])
        found = cache.load(name, self.root, vectors)
        if found is not None:
            self.analyses.append({"what": what, "line": commands[-1] if commands else "", "points": len(found[vectors[0]]), "cached": True})
            for line in commands:
                bound = ceiling(line, profile)
                if bound is not None:
                    points = len(found[vectors[0]])
                    self.lines.append(f"iscorr: {what}: {line}: {points} points from the cache, {points / bound[1]:.4g} x {bound[2]}, "
                                      f"ceiling {bound[0]}")
            return found
        # the thread that could not be halted may still be running, so no deck is loaded beside it
        self.refuse_if_stuck(commands[-1] if commands else "", what)
        self.load(deck, what)
        start = len(self.lines)
        for line in commands:
            if ceiling(line) is None:
                self.command(line, what)
            else:
                self.analyse(line, what, profile)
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
        if holds_line(expanded) and any(line.split()[0].lower() == "tran" for line in commands if line.split()):
            # A second transient on a circuit with a lossless line has corrupted the heap (workers of the check on
            # series_parallel died with SIGSEGV or SIGABRT), so the circuit is built afresh after each such transient.
            # reset builds it again from the deck that ngspice has already read, without reading the files again.
            self.command("reset", what)
        self.runs += 1
        cache.store(name, result, self.root)
        return result

    def log(self):
        return "".join(line if line.endswith("\n") else line + "\n" for line in self.lines)

