# ------------------------------------------------------------------------------
# engine.py    libngspice through ctypes
# ------------------------------------------------------------------------------
import ctypes
import ctypes.util
import os
import re
import time

import numpy as np


class EngineError(RuntimeError):
    pass


# ==============================================================================
# Shared library
# ==============================================================================
_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name",     ctypes.c_char_p),
                ("v_type",     ctypes.c_int),
                ("v_flags",    ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length",   ctypes.c_int)]


# Lines that void a run. ngspice reports most failures only as text.
_FAILURE = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|"
                      r"could not find|no such vector|unknown parameter|cannot recover",
                      re.IGNORECASE)

_PWL_PARAM = re.compile(r"([a-z0-9_]+?)_([tv])(\d+)")

_instance = None


def library_path():
    path = os.environ.get("CORNEREFFORT_NGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise EngineError("libngspice not found: install ngspice's shared library "
                          "or set CORNEREFFORT_NGSPICE to its path")
    return path


def alter_lines(params):
    """alter commands for PWL corners named PIN_tK and PIN_vK and for the load."""
    sources, lines = {}, []
    for name, value in params.items():
        match = _PWL_PARAM.fullmatch(name)
        if match:
            sources.setdefault(match[1], {})[(int(match[3]), match[2])] = value
        elif name == "load":
            lines.append(f"alter cload = {value:.12g}")
        else:
            raise EngineError(f"parameter {name!r} is neither a PWL corner nor the load")
    for pin, corners in sources.items():
        count = len(corners) // 2
        if sorted(corners) != sorted((k, kind) for k in range(count) for kind in "tv"):
            raise EngineError(f"source v{pin}: PWL corners are not complete pairs")
        values = " ".join(f"{corners[(k, 't')]:.12g} {corners[(k, 'v')]:.12g}"
                          for k in range(count))
        lines.append(f"alter @v{pin}[pwl] = [ {values} ]")
    return lines


class Engine:
    """One libngspice instance, one circuit, one thread."""

    def __init__(self, log_path=None):
        global _instance
        if _instance is not None:
            raise EngineError("libngspice holds global state: one Engine per process")
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL(library_path())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.exited = None
        self.loads = 0
        self.load_seconds = 0.0
        self.runs = 0
        self.log = open(log_path, "a") if log_path else None
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(self._on_status),
                           _EXIT(self._on_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, None, None)
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(line)
        _instance = self

    # callbacks
    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            line = line.removeprefix(prefix)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    # ==========================================================================
    # Commands
    # ==========================================================================
    def command(self, line):
        start = len(self.lines)
        status = self.lib.ngSpice_Command(line.encode())
        failures = [text for text in self.lines[start:] if _FAILURE.search(text)]
        if status != 0 or failures or self.exited is not None:
            detail = "; ".join(failures[:3]) or f"status {status}"
            raise EngineError(f"ngspice failed on '{line}': {detail}")

    def load(self, deck):
        # loads of one deck into one libngspice grow one after another (9.8, 29.9
        # and 56.0 s), although destroy all and remcirc run between them, so every
        # circuit goes into a fresh simulator (architecture, section 3.6)
        if self.loads:
            raise EngineError(f"this libngspice already holds a circuit: every circuit is "
                              f"loaded into a fresh simulator, one process each")
        lines = [line for line in deck.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        began = time.perf_counter()
        status = self.lib.ngSpice_Circ(array)
        self.load_seconds += time.perf_counter() - began
        failures = [text for text in self.lines[start:] if _FAILURE.search(text)]
        if status != 0 or failures or self.exited is not None:
            detail = "; ".join(failures[:3]) or f"status {status}"
            raise EngineError(f"ngspice could not load the circuit ({lines[0]}): {detail}")
        self.loads += 1

    def run(self, params, stop, max_step, vectors, options=None):
        """Alter the sources and the load, run one transient, return the vectors asked for.

        A PWL source takes its whole corner list by alter, which spares the
        reset that alterparam needs (a reset rebuilds the extracted netlist,
        about 0.1 s a run). Options are set before every run because alter
        leaves them as the last run set them.
        """
        for line in alter_lines(params):
            self.command(line)
        if options:
            self.command(f"option {options}")
        self.command(f"tran {max_step:.6g} {stop:.12g} 0 {max_step:.6g}")
        self.runs += 1
        result = {"time": self.vector("time")}
        for name in vectors:
            result[name.lower()] = self.vector(name)
        self.command("destroy all")
        return result

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise EngineError(f"ngspice has no real vector '{name}'")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()
