"""Check the environment before any step: PDK_ROOT, the kit's files, every tool on PATH and the
Python 3.12 that klayout-pex needs.

usage: python -m nss.envcheck   prints 'error:' naming each thing that is missing and exits 1;
                                `make env` runs it and then exits 2, make's status for a failed recipe
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

# every tool the README names for the two commands (the Makefile also checks python3 before it
# makes the venv that this module runs in)
TOOLS = {
    "python3": "makes the project's venv .venv",
    "ngspice": "the circuit simulator of the benches",
    "klayout": "runs the kit's DRC and LVS scripts in batch mode",
    "git": "records the run's commit beside every figure",
    "make": "runs one target per step",
    "patch": "applies the planted faults in the tests",
}
KIT_FILES = [
    "libs.tech/ngspice/.spiceinit",
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/cornerCAP.lib",
    "libs.tech/ngspice/models/cornerDIO.lib",
    "libs.tech/klayout/tech/drc/run_drc.py",
    "libs.tech/klayout/tech/lvs/run_lvs.py",
    "libs.tech/klayout/python/sg13g2_pycell_lib",
]
PEX_PYTHON = "Python 3.12 for klayout-pex (`make pex`, `make`, `make test`)"


def python312_problem(py: str | None) -> str | None:
    """py: the Makefile's PY312 (pyenv's newest 3.12, else python3.12 on PATH); None when this
    module runs on its own, which looks for python3.12 on PATH."""
    if py is None:
        py = shutil.which("python3.12") or ""
    if not py:
        return f"no Python 3.12 found (pyenv or python3.12 on PATH): {PEX_PYTHON}"
    try:
        p = subprocess.run([py, "-c", "import sys; print('%d.%d' % sys.version_info[:2])"],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as e:
        return f"{py} does not run ({e.strerror}): {PEX_PYTHON}"
    if p.returncode != 0 or p.stdout.strip() != "3.12":
        return f"{py} is not a working Python 3.12 (it printed {p.stdout.strip() or p.stderr.strip()[:80]!r}): {PEX_PYTHON}"
    return None


def problems() -> list[str]:
    out = []
    root = os.environ.get("PDK_ROOT")
    if not root:
        out.append("PDK_ROOT is not set (or empty): point it at the folder that holds ihp-sg13g2")
    else:
        kit = Path(root) / "ihp-sg13g2"
        if not kit.is_dir():
            out.append(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
        else:
            out += [f"kit file missing: $PDK_ROOT/ihp-sg13g2/{f}" for f in KIT_FILES if not (kit / f).exists()]
    out += [f"tool not on PATH: {t} ({why})" for t, why in TOOLS.items() if shutil.which(t) is None]
    py = python312_problem(os.environ.get("PY312"))
    if py:
        out.append(py)
    return out


def main() -> int:
    p = problems()
    for line in p:
        print(f"error: {line}", file=sys.stderr)
    if p:
        return 1
    print(f"environment ok: PDK_ROOT, the ihp-sg13g2 kit, {', '.join(TOOLS)} and Python 3.12 found")
    return 0


if __name__ == "__main__":
    sys.exit(main())
