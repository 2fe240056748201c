# ------------------------------------------------------------------------------------------------
# ngspice.py: one ngspice session through libngspice
# ------------------------------------------------------------------------------------------------
import _ctypes
import ctypes
import math
import os
import re

import numpy as np

from waitra import corner

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
OSDI_NAMES = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# Lines that make a result worthless; a warning is logged, never raised
ERROR = re.compile(
    r"^\s*(error\b|fatal\b)"
    r"|no such command"
    r"|simulation\(s\) aborted"
    r"|interrupted due to error"
    r"|timestep too small"
    r"|iteration limit reached"
    r"|^\s*undefined parameter"
    r"|cannot compute substitute"
    r"|could not find (include|library) file"
    r"|unable to open"
    r"|^\s*too (few|many) parameters for subcircuit",
    re.IGNORECASE)
FALLBACK = re.compile(r"transient op (started|finished)", re.IGNORECASE)
SETTLED = re.compile(r"transient op finished successfully", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix (1.5meg, 10u), or None."""
    pattern = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*"
    found = re.fullmatch(pattern, word.strip(), re.IGNORECASE)
    if not found:
        return None
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


class SimulationError(RuntimeError):
    """ngspice reported an error, lost its operating point or lacks a vector."""


def errors(lines, transient_op=False):
    """The lines of ngspice output that void a result.

    With transient_op, an operating point that ngspice found by its transient fallback and that
    finished successfully stands; a fallback that failed still voids the result.
    """
    # The title line echoes the deck's own words, so it is never read as an error
    found = []
    for index, line in enumerate(lines):
        if ERROR.search(line) and not line.startswith("Circuit:"):
            if line.startswith("Error on line"):
                line += " " + " ".join(part.strip() for part in lines[index + 1:index + 3])
            found.append(line.strip())
    fell_back = any(FALLBACK.search(line) for line in lines)
    if fell_back and not (transient_op and any(SETTLED.search(line) for line in lines)):
        found.append("the operating point did not converge and ngspice fell back to a transient op")
    return found


# ------------------------------------------------------------------------------------------------
# Library binding
# ------------------------------------------------------------------------------------------------
class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.POINTER(ctypes.c_double)),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """libngspice, loaded and initialised once for the whole process."""

    def __init__(self, path):
        self.handle = ctypes.CDLL(path)
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Command.restype = ctypes.c_int
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.handle.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.handle.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lines = []
        self.exited = None

        # Keep the callbacks referenced, since ngspice holds bare pointers to them
        self._callbacks = (_SendChar(self._output), _SendStat(self._status),
                           _ControlledExit(self._exit), _BackgroundRunning(self._background))
        send_char, send_status, controlled_exit, background = self._callbacks
        self.handle.ngSpice_Init(send_char, send_status, controlled_exit, None, None, background, None)

    def _output(self, text, identifier, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _status(self, text, identifier, user):
        return 0

    def _exit(self, status, unload, quit, identifier, user):
        self.exited = status
        return 0

    def _background(self, running, identifier, user):
        return 0


_library = None
_active = None


def _shared_library():
    """The loaded library; after a controlled exit it is unloaded and loaded afresh."""
    global _library
    if _library is not None and _library.exited is not None:
        _ctypes.dlclose(_library.handle._handle)
        _library = None
    if _library is None:
        _library = _Library(LIBRARY)
    return _library


def _strings(array):
    found = []
    while array and array[len(found)]:
        found.append(array[len(found)].decode())
    return found


# ------------------------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------------------------
class Session:
    """One circuit in the process's ngspice, with its output logged to folder/log."""

    def __init__(self, folder, log="ngspice.log", transient_op=False):
        global _active
        if _active is not None:
            raise SimulationError("an ngspice session is already open in this process; close it first")
        os.makedirs(folder, exist_ok=True)
        self.folder = os.path.abspath(folder)
        self.log_path = os.path.join(self.folder, log)
        self._log = open(self.log_path, "w")
        self._library = _shared_library()
        self._log.writelines(line + "\n" for line in self._library.lines)
        self._library.lines = []
        _active = self
        self.loaded = False
        self.transient_op = transient_op
        try:
            for line in self._init_lines():
                self.command(line)
        except BaseException:
            self.close()
            raise

    def _init_lines(self):
        lines = corner.spiceinit().splitlines()
        osdi = os.path.expandvars(corner.OSDI)
        known = {line for line in lines if line.startswith("osdi ")}
        for name in OSDI_NAMES:
            line = f"osdi {osdi}/{name}.osdi"
            if line not in known:
                lines.append(line)

        # The shared library does not read SPICE_USERINIT_DIR, so that start-up file and the run
        # folder's own are sent here; both add to the defaults and never replace them
        files = [os.path.join(self.folder, ".spiceinit")]
        if os.environ.get("SPICE_USERINIT_DIR"):
            files.insert(0, os.path.join(os.environ["SPICE_USERINIT_DIR"], ".spiceinit"))
        for path in dict.fromkeys(files):
            if os.path.isfile(path):
                with open(path) as handle:
                    lines += [line.strip() for line in handle
                              if line.strip() and not line.lstrip().startswith("*")]
        lines.append("set num_threads=1")
        return lines

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        global _active
        if _active is self:
            if self.loaded and self._library.exited is None:
                self._library.handle.ngSpice_Command(b"remcirc")
                self._library.handle.ngSpice_Command(b"destroy all")
            _active = None
        if not self._log.closed:
            self._log.close()

    # Commands
    def command(self, text):
        """Run one ngspice command and return its output lines; any error line raises."""
        if self._log.closed:
            raise SimulationError("the ngspice session is closed")
        library = self._library
        library.lines = []
        self._log.write(f"> {text}\n")
        status = library.handle.ngSpice_Command(text.encode())
        lines = library.lines
        library.lines = []
        self._log.writelines(line if line.endswith("\n") else line + "\n" for line in lines)
        self._log.flush()
        found = errors(lines, self.transient_op)
        if self.transient_op and any(SETTLED.search(line) for line in lines):
            self._log.write("# operating point from the transient fallback\n")
        if library.exited is not None:
            shown = "; ".join(found[:3]) or f"exit status {library.exited}"
            raise SimulationError(f"ngspice stopped on '{text}': {shown}; see {self.log_path}")
        if found:
            shown = "; ".join(found[:3])
            raise SimulationError(f"ngspice failed on '{text}': {shown}; see {self.log_path}")
        if status != 0:
            raise SimulationError(f"ngspice returned {status} on '{text}'; see {self.log_path}")
        return lines

    def load(self, deck):
        """Source a deck file (title line first, .end last) without running its analyses."""
        path = os.path.abspath(deck)
        if not os.path.isfile(path):
            raise SimulationError(f"no deck at {path}")
        if self.loaded:
            self.command("remcirc")
        lines = self.command(f"source {path}")
        if not any(line.startswith("Circuit:") for line in lines):
            raise SimulationError(f"ngspice loaded no circuit from {path}; see {self.log_path}")
        self.loaded = True

    def load_text(self, text, name="deck.sp"):
        """Write a deck into the run folder and load it."""
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text if text.endswith("\n") else text + "\n")
        self.load(path)
        return path

    def op(self):
        self._analysis("op")
        return self.plot()

    def ac(self, points, start, stop, sweep="dec"):
        self._analysis(f"ac {sweep} {int(points)} {start:.6g} {stop:.6g}")
        return self.plot()

    def noise(self, output, source, points, start, stop, sweep="dec"):
        """Noise sweep; returns the names of the spectrum plot and of the integrated plot."""
        before = set(self.plots())
        self._analysis(f"noise {output} {source} {sweep} {int(points)} {start:.6g} {stop:.6g}")
        made = [plot for plot in self.plots() if plot not in before]
        spectrum = [plot for plot in made if "onoise_spectrum" in self.vectors(plot)]
        total = [plot for plot in made if "onoise_total" in self.vectors(plot)]
        if len(spectrum) != 1 or len(total) != 1:
            raise SimulationError(f"the noise analysis made the plots {made}, not one spectrum and one total")
        return spectrum[0], total[0]

    def tran(self, step, stop, start=0.0, maximum=None):
        text = f"tran {step:.6g} {stop:.6g} {start:.6g}"
        if maximum is not None:
            text += f" {maximum:.6g}"
        self._analysis(text)
        return self.plot()

    def alter(self, device, value=None, **parameters):
        """alter a device's value or named parameters; applies to the next analysis."""
        if value is not None:
            self.command(f"alter {device} {value:.12g}")
        for name, number in parameters.items():
            self.command(f"alter {device} {name} = {number:.12g}")

    def alterparam(self, name, value):
        """Change a global .param; takes effect after reset."""
        self.command(f"alterparam {name} = {value:.12g}")

    def reset(self):
        self.command("reset")

    def meas(self, analysis, name, specification):
        """Run a meas command on the current plot and return its value.

        ngspice reports a window outside the record as exactly 0 rather than as a failure, so every
        from= and to= is checked against the plot's scale first.
        """
        scale = {"tran": "time", "ac": "frequency", "dc": None, "noise": "frequency"}.get(analysis.lower())
        if scale:
            axis = self.vector(scale).real
            for key, word in re.findall(r"\b(from|to)\s*=\s*(\S+)", specification, re.IGNORECASE):
                value = spice_number(word)
                if value is None or not axis[0] <= value <= axis[-1] * (1 + 1e-9):
                    raise SimulationError(f"measure {name}: {key}={word} lies outside the record "
                                          f"{axis[0]:.6g} to {axis[-1]:.6g}")
        lines = self.command(f"meas {analysis} {name} {specification}")
        for line in lines:
            if re.search(r"failed!?\s*$", line) or line.strip().startswith("no such vector"):
                raise SimulationError(f"measure {name} failed: {'; '.join(part.strip() for part in lines)}")
        for line in lines:
            found = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line, re.IGNORECASE)
            if found:
                value = spice_number(found.group(1))
                if value is None or not math.isfinite(value):
                    raise SimulationError(f"measure {name} gave {found.group(1)!r}")
                return value
        raise SimulationError(f"measure {name} did not run; see {self.log_path}")

    def note(self, text):
        """A line of the bench's own in the log."""
        self._log.write(f"# {text}\n")
        self._log.flush()

    def save(self, *names):
        self.command("save " + " ".join(names))

    def _analysis(self, text):
        if not self.loaded:
            raise SimulationError(f"no circuit loaded for '{text}'")
        before = self.plot()
        self.command(text)
        if self.plot() == before:
            raise SimulationError(f"'{text}' made no new plot; see {self.log_path}")

    # Vectors
    def plot(self):
        name = self._library.handle.ngSpice_CurPlot()
        return name.decode() if name else ""

    def plots(self):
        return _strings(self._library.handle.ngSpice_AllPlots())

    def vectors(self, plot=None):
        return _strings(self._library.handle.ngSpice_AllVecs((plot or self.plot()).encode()))

    def vector(self, name, plot=None):
        """A copy of a vector of the current or the named plot: float, or complex where ngspice has it so."""
        full = f"{plot}.{name}" if plot else name
        self._log.write(f"> vector {full}\n")
        info = self._library.handle.ngGet_Vec_Info(full.encode())
        self._library.lines = []
        if not info:
            raise SimulationError(f"no vector {full} in plot {plot or self.plot()}; see {self.log_path}")
        info = info.contents
        length = info.v_length
        if length <= 0:
            raise SimulationError(f"vector {full} is empty")
        if info.v_compdata:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(2 * length,)).copy()
            return pairs[0::2] + 1j * pairs[1::2]
        if info.v_realdata:
            return np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        raise SimulationError(f"vector {full} holds no data")
