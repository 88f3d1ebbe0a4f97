"""ngspice plumbing for the characteriser: cell netlist loading, deck running, raw-file reading.

Every run is one ngspice process with one thread (OMP_NUM_THREADS=1 and `set num_threads=1`
in the kit's .spiceinit copied beside the deck), PDK=ihp-sg13g2. A run that does not exit 0,
does not write its raw file or lacks a requested vector raises SimError: there is no silent
default.
"""
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from stqa import spec as stqa_spec  # noqa: E402

# Safety net only: a run that takes this long is a failure, never a pass.
RUN_TIMEOUT_S = 300


class SimError(RuntimeError):
    pass


class NetlistError(RuntimeError):
    pass


class TimestepTooSmall(SimError):
    """ngspice stopped with 'Timestep too small' at simulated time `at` (s)."""

    def __init__(self, msg, at):
        super().__init__(msg)
        self.at = at


def _logical_lines(text):
    """Join SPICE '+' continuation lines; keep comments as they are."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("+") and out:
            out[-1] = out[-1] + " " + line.lstrip()[1:].strip()
        else:
            out.append(line)
    return out


def load_cell_netlist(path, cell, pins, device_models):
    """Return ngspice text of subcircuit `cell` from a CDL or SPICE file.

    CDL M lines that use a kit device model (a subcircuit in the kit's ngspice models) become
    X lines; the .SUBCKT port list must equal `pins` (the declared pin order) exactly.
    Subcircuits other than `cell` in the file are kept (an extracted netlist may wrap one).
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    lines = _logical_lines(path.read_text())
    found = None
    out = []
    models = {m.lower() for m in device_models}
    for line in lines:
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            toks = s.split()
            if len(toks) >= 2 and toks[1] == cell:
                ports = [t for t in toks[2:] if "=" not in t]
                if ports != list(pins):
                    raise NetlistError(
                        f"{path}: .SUBCKT {cell} ports {ports} differ from the declared pin "
                        f"order {list(pins)}")
                found = True
        if low.startswith("m") and not low.startswith("*"):
            toks = s.split()
            if len(toks) >= 6 and toks[5].lower() in models:
                line = "X" + s
            elif len(toks) >= 6:
                raise NetlistError(f"{path}: MOS line with a model that is not a kit device: {s}")
        if low.startswith(".end") and not low.startswith(".ends"):
            continue
        out.append(line)
    if not found:
        raise NetlistError(f"{path}: no .SUBCKT {cell}")
    return "\n".join(out) + "\n"


def netlist_digest(path):
    """sha256 of the netlist's content: comment and blank lines dropped, continuation lines
    joined, the element name (first word) of element lines dropped, the two nodes of a
    capacitor or resistor put in name order, lines sorted. Magic numbers, orders and orients
    the parasitic capacitors differently from run to run; the circuit is the same."""
    lines = []
    for line in _logical_lines(Path(path).read_text()):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if not w[0].startswith("."):
            if w[0][0] in "CcRr" and len(w) >= 3:
                w = [w[0]] + sorted(w[1:3]) + w[3:]
            w = [w[0][0].upper()] + w[1:]
        lines.append(" ".join(w))
    h = hashlib.sha256()
    for s in sorted(lines):
        h.update((s + "\n").encode())
    return h.hexdigest()


def ngspice_env():
    env = dict(os.environ)
    kit = stqa_spec.kit_root()
    env["PDK_ROOT"] = str(kit.parent)
    env["PDK"] = kit.name
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare_run_dir(run_dir):
    """Make run_dir with the kit's .spiceinit plus `set num_threads=1`."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = stqa_spec.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.is_file():
        raise SimError(f"kit .spiceinit missing: {src}")
    text = src.read_text()
    (run_dir / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return run_dir


def read_raw(path):
    """Read an ngspice binary raw file (real, one plot). Returns {name: np.ndarray}."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    k = data.find(marker)
    if k < 0:
        raise SimError(f"{path}: not a binary raw file")
    header = data[:k].decode(errors="replace").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SimError(f"{path}: complex raw file not expected")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.startswith("\t"):
            names.append(line.split("\t")[2].strip().lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise SimError(f"{path}: unreadable raw header")
    body = np.frombuffer(data[k + len(marker):], dtype="<f8")
    if body.size != nvar * npts:
        raise SimError(f"{path}: raw body has {body.size} values, expected {nvar * npts}")
    arr = body.reshape(npts, nvar)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}


def run_deck(deck_text, run_dir, vectors, name="run"):
    """Run one deck (its .control block must `write {name}.raw` the vectors). Returns dict.

    run_dir must have been made by prepare_run_dir (it holds the .spiceinit)."""
    run_dir = Path(run_dir)
    if not (run_dir / ".spiceinit").is_file():
        raise SimError(f"{run_dir} has no .spiceinit (call prepare_run_dir first)")
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    raw = run_dir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=ngspice_env(),
                           capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"ngspice timed out after {RUN_TIMEOUT_S} s on {deck}") from e
    except FileNotFoundError as e:
        raise SimError("ngspice not found on PATH") from e
    (run_dir / f"{name}.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        raise SimError(f"ngspice exit {p.returncode} on {deck}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    ts = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", p.stdout + p.stderr)
    if ts:
        raise TimestepTooSmall(f"ngspice: timestep too small at {ts.group(1)} s on {deck}",
                               float(ts.group(1)))
    bad = re.search(r"^(Error|.*fatal|.*singular matrix).*$", p.stdout + p.stderr, re.M | re.I)
    if bad:
        raise SimError(f"ngspice reported '{bad.group(0).strip()}' on {deck}")
    return take_raw(raw, vectors)


def take_raw(raw, vectors):
    """Read the vectors of an ngspice raw file, failing if the file or a vector is missing;
    the file is deleted afterwards unless STQA_CHAR_KEEP is set."""
    if not raw.is_file():
        raise SimError(f"ngspice wrote no {raw}")
    vec = read_raw(raw)
    missing = [v for v in vectors if v.lower() not in vec]
    if missing:
        raise SimError(f"{raw}: vectors {missing} missing")
    if not os.environ.get("STQA_CHAR_KEEP"):
        raw.unlink()
    return vec


class Session:
    """One interactive ngspice process (`ngspice -p`) that loads a deck once and then runs
    several transients on it; between runs the PWL sources and the load are changed with
    `alter`. A characterisation task (one bisection, one delay point, ...) uses its own
    session, so each task's results do not depend on which other tasks ran before it.
    Every run must end with its marker line and write its raw file, or SimError is raised.
    """

    MARK = "@@ done"

    def __init__(self, deck_text, run_dir, name):
        import queue
        import threading
        self.run_dir = Path(run_dir)
        if not (self.run_dir / ".spiceinit").is_file():
            raise SimError(f"{run_dir} has no .spiceinit (call prepare_run_dir first)")
        self.name = name
        self.deck = self.run_dir / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.log = []
        self.p = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.run_dir,
                                  env=ngspice_env(), stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  bufsize=1)
        self.q = queue.Queue()

        def reader(stream, q):
            for line in stream:
                q.put(line)
            q.put(None)

        threading.Thread(target=reader, args=(self.p.stdout, self.q), daemon=True).start()
        self.cmd("echo session-start")

    def cmd(self, text):
        """Send command line(s); return the output up to the marker."""
        import queue
        self.p.stdin.write(text + "\nset stqamk = done\necho @@ $stqamk\n")
        self.p.stdin.flush()
        out = []
        while True:
            try:
                line = self.q.get(timeout=RUN_TIMEOUT_S)
            except queue.Empty as e:
                raise SimError(f"ngspice session {self.name}: no answer in {RUN_TIMEOUT_S} s "
                               f"to {text!r}") from e
            if line is None:
                raise SimError(f"ngspice session {self.name} ended during {text!r}:\n"
                               + "".join(out[-40:]))
            if line.strip() == self.MARK:
                chunk = "".join(out)
                self.log.append(chunk)
                return chunk
            out.append(line)

    def tran(self, alters, tran_line, vectors, name):
        """alters: list of `alter ...` lines; tran_line: `tran ...`. Returns {vector: array}."""
        raw = self.run_dir / f"{name}.raw"
        if raw.exists():
            raw.unlink()
        chunk = ""
        for a in alters:
            chunk += self.cmd(a)
        chunk += self.cmd(tran_line)
        ts = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", chunk)
        if ts:
            self.cmd("destroy all")
            raise TimestepTooSmall(f"ngspice: timestep too small at {ts.group(1)} s "
                                   f"({self.name}/{name})", float(ts.group(1)))
        bad = re.search(r"^(.*Error.*|.*fatal.*|.*singular matrix.*|.*no such.*)$", chunk,
                        re.M | re.I)
        if bad:
            raise SimError(f"ngspice session {self.name}/{name}: '{bad.group(0).strip()}'")
        self.cmd(f"write {raw.name} " + " ".join(v for v in vectors if v != "time"))
        self.cmd("destroy all")
        return take_raw(raw, vectors)

    def close(self):
        if self.p.poll() is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
                self.p.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.p.kill()
                self.p.wait()
        (self.run_dir / f"{self.name}.out").write_text("".join(self.log))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
