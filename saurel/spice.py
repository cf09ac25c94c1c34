import os
import re
import subprocess
from pathlib import Path

from . import corners

INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|Unable to open|no such command"
                   r"|^Too (few|many) parameters", re.I | re.M)


class SimulationFailed(RuntimeError):
    pass


def header(point=None, seed=None, vdd=None, temp=None):
    """The model and corner lines: signoff's header where signoff runs us, else a cut file from build/models.
    A supply or temperature given here replaces the corner's own."""
    given = os.environ.get("SIGNOFF_HEADER")
    if not given:
        return corners.header(point or corners.corner(os.environ.get("SAUREL_CORNER", "tt")), seed, vdd, temp)
    if vdd is None and temp is None:
        return f'.include "{given}"\n'
    text = Path(given).read_text()
    if temp is not None:
        text, count = re.subn(r"(?mi)^\.temp\s.*$", f".temp {temp}", text)
        if count != 1:
            raise SimulationFailed(f"{given} does not set the temperature on one .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?mi)^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationFailed(f"{given} does not set the supply on one .param vdd line")
    return text if text.endswith("\n") else text + "\n"


def netlist(paths):
    """The cells: signoff's netlist where signoff runs us, and the project's own files always."""
    lines = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"'] if os.environ.get("SIGNOFF_NETLIST") else []
    return "\n".join(lines + [f'.include "{corners.ROOT / path}"' for path in paths]) + "\n"


def run(body, folder, name, point=None, seed=None, minutes=20, vdd=None, temp=None):
    """Run one deck in its own folder and return the log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header(point, seed, vdd, temp)}{body}\n.end\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationFailed(f"{deck} ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationFailed(f"{deck}: {found[0] if found else f'exit code {done.returncode}'}; see {folder / name}.log")
    return log


def values(log):
    """{name: value} of the lines 'name = number' that a deck printed."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


class Session:
    """One circuit in ngspice's shared library, for a transient that stops, has a source altered and resumes.
    Its output goes to NAME.log in its folder, as a batch run's would."""

    def __init__(self, folder, name):
        import ctypes
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.text = []
        self.exited = False
        self.library = ctypes.CDLL("libngspice.so.0")
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leaving = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # the callbacks must outlive every call into the library
        self._callbacks = (printer(self._print), status(lambda *_: 0), leaving(self._exit),
                           running(lambda *_: 0))
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                  self._callbacks[3], None)

    def _print(self, text, ident, data):
        line = text.decode("latin-1")
        self.text.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _exit(self, status, unload, quit, ident, data):
        self.exited = True
        return 0

    def command(self, text):
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited:
            self.save_log()
            raise SimulationFailed(f"{self.folder / self.name}: ngspice refused '{text}'; see {self.folder / self.name}.log")
        self.check()

    def check(self):
        found = ERROR.search("\n".join(self.text))
        if found:
            self.save_log()
            raise SimulationFailed(f"{self.folder / self.name}.sp: {found[0]}; see {self.folder / self.name}.log")

    def save_log(self):
        (self.folder / f"{self.name}.log").write_text("\n".join(self.text) + "\n")
        return "\n".join(self.text)

    def load(self, body, point=None, seed=None, vdd=None, temp=None):
        deck = self.folder / f"{self.name}.sp"
        deck.write_text(f"* {self.name}\n{header(point, seed, vdd, temp)}{body}\n.end\n")
        os.chdir(self.folder)
        for line in INIT:
            self.command(line)
        self.command(f"source {deck.name}")
