# ---------------------------------------------------------------------------
# spice.py  ngspice batch runner and result readers
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# ngspice on this PDK can abort a run and still exit with code 0, so every log
# is scanned for these markers as well.
ERROR_MARKERS = (
    re.compile(r"Error|ERROR"),
    re.compile(r"error:"),
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Unable to open"),
    re.compile(r"no such command"),
    re.compile(r"\.meas.*failed", re.IGNORECASE),
)

VALUE_LINE = re.compile(
    r"^\s*([A-Za-z_][\w.()#:-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class SpiceError(RuntimeError):
    pass


# ---- environment ------------------------------------------------------------

def environment(folder, search=()):
    """Environment of a run in folder. search lists folders where ngspice looks for an .include that the run
    folder does not hold."""
    if os.environ.get("SPICE_USERINIT_DIR") and not search:
        return os.environ

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    osdi = Path(pdk_root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SpiceError(f"missing OSDI model {osdi}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", f"osdi {osdi}"]
    if search:
        lines.append(f"set sourcepath = ( {' '.join(str(Path(place).resolve()) for place in search)} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(folder.resolve())
    return env


# ---- run --------------------------------------------------------------------

def check_log(text, source="log"):
    for line in text.splitlines():
        if any(marker.search(line) for marker in ERROR_MARKERS):
            raise SpiceError(f"{source}: {line.strip()}")
    return text


def run(deck, folder, name, timeout=600, search=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(folder, search)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    if log.exists():
        log.unlink()

    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
        cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)

    if result.returncode != 0:
        raise SpiceError(f"{folder / name}.sp: ngspice exit code {result.returncode}: "
                         f"{result.stderr.strip()[-500:]}")
    if not log.is_file():
        raise SpiceError(f"{log}: no log written")
    return check_log(log.read_text(errors="replace"), str(log))


# ---- results ----------------------------------------------------------------

def read_table(path):
    # A scale column repeated between vectors (wr_singlescale unset) is
    # dropped, and a name given twice in a row is the real and imaginary part
    # of one complex vector.
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such wrdata file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise SpiceError(f"{path}: no data rows")

    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()]
                         for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise SpiceError(f"{path}: garbled row ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: rows do not match header {names}")

    scale = names[0]
    table = {scale: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if name == scale:
            column += 1
        elif column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def values(log):
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ---- resumed session --------------------------------------------------------

class Session:
    """One ngspice process in pipe mode whose transient is stopped, altered and resumed from Python."""

    def __init__(self, folder, name, deck):
        self.folder, self.name = Path(folder), name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        env=environment(self.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, lines):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(answer))
                raise SpiceError(f"{self.folder / self.name}.sp: ngspice stopped ({''.join(answer)[-300:]})")
            if line.strip() == marker:
                break
            answer.append(line)
        text = "".join(answer)
        self.log.write(text)
        check_log(text, str(self.folder / f"{self.name}.log"))
        return text

    def start(self, stop, step, first):
        self.send([f"stop when time > {first:.6e}", f"tran {step:.2e} {stop:.6e} 0 {step:.2e} uic", "delete all"])

    def advance(self, until):
        self.send([f"stop when time > {until:.6e}", "resume", "delete all"])

    def latest(self, vectors):
        """Each vector's value at the last time point."""
        keys = [f"probe{index}" for index in range(len(vectors))]
        lines = ["let last = length(time) - 1"] + [f"let {key} = {vector}[last]" for key, vector in zip(keys, vectors)]
        found = values(self.send([*lines, f"print {' '.join(keys)}"]))
        missing = [vector for key, vector in zip(keys, vectors) if key not in found]
        if missing:
            raise SpiceError(f"{self.name}: ngspice printed no {', '.join(missing)}")
        return [found[key] for key in keys]

    def alter(self, settings):
        if settings:
            self.send([f"alter {source} dc = {value:.6g}" for source, value in settings.items()])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait(timeout=60)
        self.log.close()
