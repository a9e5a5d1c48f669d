"""Run ngspice in batch mode, each deck in its own folder under build/sim/<label>/, and read raw files.

Every run folder gets the kit's ngspice start-up file with `set num_threads=1` put first: without
it each ngspice busy-waits on two threads, and parallel runs slow down many times over (the project's
toolchain notes, ngspice section). PDK is forced to ihp-sg13g2 because the machine's shell names
another kit, with which the start-up file loads no models. A run is never limited by time.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build" / "sim"
KIT = "ihp-sg13g2"


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE value with its scale suffix ('0.13u', '130n', '1p', '1.3e-7', '2'), as ngspice
    reads it (case-insensitive, letters after the suffix ignored); ValueError otherwise."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


class SimError(RuntimeError):
    """ngspice could not give a result; the message names the deck and the cause."""


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    k = Path(root) / KIT
    if not (k / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimError(f"$PDK_ROOT/{KIT}/libs.tech/ngspice/.spiceinit not found: is the kit installed?")
    return k


def env() -> dict:
    e = dict(os.environ)
    e["PDK"] = KIT
    return e


# (pattern, cause): the first one found in the log fails the run
FAILURES = [
    (r"(?i)singular matrix", "singular matrix (a floating node or a loop of voltage sources?)"),
    (r"(?i)operating point could not be simulated|op simulation\(s\) aborted|"
     r"iteration limit reached|source stepping failed", "the operating point did not converge"),
    (r"(?i)timestep too small", "the transient did not converge (timestep too small)"),
    (r"(?i)simulation\(s\) aborted", "the analysis was aborted"),
    (r"(?i)could not find (a valid modelname|library file)|unknown subckt|unknown model|"
     r"unable to find definition of model|library file .* not found",
     "a model, subcircuit or library is missing"),
    (r"(?i)error on line|fatal error|error:", "ngspice reported an error"),
]


def check_log(log: str, deck: Path) -> None:
    """Raise SimError on the first failure message of FAILURES in an ngspice log."""
    # ngspice retries a failed gmin stepping with source stepping and may warn 'singular matrix'
    # on the way: a stepping that then completed ends on the true matrix, so the warning was a
    # pivot retry, not a floating node.
    done = max(log.rfind("gmin stepping completed"), log.rfind("source stepping completed"))
    if done > log.rfind("singular matrix") >= 0:
        log = re.sub(r"(?mi)^warning: singular matrix.*$", "", log)
    # a `meas` that finds nothing reports 'Error: measure ...': that is a result (e.g. a missing
    # crossing) for the caller, which checks every measure it asked for
    log = re.sub(r"(?mi)^error: measure .*$", "", log)
    for pat, why in FAILURES:
        m = re.search(pat, log)
        if m:
            a = log.rfind("\n", 0, m.start()) + 1
            b = log.find("\n", m.end())
            raise SimError(f"{deck}: {why}: '{log[a:b if b >= 0 else None].strip()}'")


@dataclass
class Run:
    folder: Path
    log: str

    @property
    def raw(self) -> "Raw":
        return Raw(self.folder / "out.raw")


def run(deck_text: str, label: str, raw: bool = True, files: dict[str, str] | None = None) -> Run:
    """Run `deck_text` with `ngspice -b` in build/sim/<label>/ (emptied first) and check it.

    With `raw`, the deck must write out.raw; its absence or a garbled file fails the run. `files`
    are written beside the deck. Returns the folder and the log (stdout and stderr).
    """
    k = kit()
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    d = SIM / label
    if d.exists():
        shutil.rmtree(d)        # a stale out.raw must never be read as this run's
    d.mkdir(parents=True)
    init = (k / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (d / ".spiceinit").write_text("set num_threads=1\n" + init)
    for name, text in (files or {}).items():
        (d / name).write_text(text)
    deck = d / "deck.cir"
    deck.write_text(deck_text)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=d, env=env(), capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    (d / "ngspice.log").write_text(log)
    check_log(log, deck)
    if p.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-4:])
        raise SimError(f"{deck}: ngspice exited {p.returncode}: {tail}")
    r = Run(d, log)
    if raw:
        if not (d / "out.raw").is_file():
            raise SimError(f"{deck}: ngspice wrote no out.raw (is there a `write out.raw` line?)")
        r.raw                   # parse now: a garbled file fails the run, not a later reader
    return r


class Raw:
    """An ngspice raw file, binary or ascii, one real-valued plot: `raw['v(vop)']`, `raw.t`,
    `raw.title` (the deck's first line, as ngspice writes it: in lower case).

    A file that is not complete (header fields missing, fewer values than its header promises,
    trailing bytes, non-finite numbers) raises SimError: a garbled file must not yield numbers.
    """

    def __init__(self, path: Path | str):
        path = Path(path)
        if not path.is_file():
            raise SimError(f"{path}: raw file not found")
        data = path.read_bytes()
        cut, binary = data.find(b"Binary:\n"), True
        if cut < 0:
            cut, binary = data.find(b"Values:\n"), False
        if cut < 0:
            raise SimError(f"{path}: garbled raw file (no 'Binary:' or 'Values:' section)")
        head = data[:cut].decode(errors="replace")
        body = data[cut + 8:]

        def field(name):
            m = re.search(rf"(?m)^{name}:\s*(.*)$", head)
            if not m:
                raise SimError(f"{path}: garbled raw file (no '{name}:' line)")
            return m.group(1).strip()
        try:
            nvars, npts = int(field("No. Variables")), int(field("No. Points"))
        except ValueError:
            raise SimError(f"{path}: garbled raw file (bad variable or point count)") from None
        if "complex" in field("Flags"):
            raise SimError(f"{path}: complex raw files are not supported")
        self.plot = field("Plotname")
        self.title = field("Title")
        lines = head.split("Variables:\n", 1)[-1].strip().splitlines()
        if len(lines) != nvars or nvars < 1 or npts < 1:
            raise SimError(f"{path}: garbled raw file ({len(lines)} variable lines for {nvars}, "
                           f"{npts} points)")
        self.names = [ln.split()[1].lower() for ln in lines]
        if binary:
            if len(body) != nvars * npts * 8:
                raise SimError(f"{path}: garbled raw file ({len(body)} data bytes, the header "
                               f"promises {nvars * npts * 8})")
            arr = np.frombuffer(body, dtype="<f8").reshape(npts, nvars)
        else:
            tok = body.decode(errors="replace").split()
            if len(tok) != npts * (nvars + 1):
                raise SimError(f"{path}: garbled raw file ({len(tok)} values, the header promises "
                               f"{npts * (nvars + 1)})")
            try:
                arr = np.array(tok, dtype=object).reshape(npts, nvars + 1)[:, 1:].astype(float)
            except ValueError:
                raise SimError(f"{path}: garbled raw file (a value is not a number)") from None
        if not np.all(np.isfinite(arr)):
            raise SimError(f"{path}: garbled raw file (non-finite values)")
        self.data = {n: arr[:, i].copy() for i, n in enumerate(self.names)}
        self.t = self.data[self.names[0]]
        if npts > 1 and np.any(np.diff(self.t) < 0):
            raise SimError(f"{path}: garbled raw file (the scale '{self.names[0]}' goes backwards)")

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.data

    def __getitem__(self, name: str) -> np.ndarray:
        n = name.lower()
        if n not in self.data:
            raise SimError(f"vector '{name}' not in the raw file (it has {', '.join(self.names)})")
        return self.data[n]
