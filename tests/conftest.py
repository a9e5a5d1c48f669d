"""Session fixtures: each sign-off step runs once through its make target, as a user runs it."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
FAULTS = ROOT / "tests" / "cases" / "faults"


def readme_status(subject: str) -> int:
    """The exit status that the README states for `subject` ("<subject> exits with status N", or
    "<subject> stops with status N"), stated exactly once; the tests hold the behaviour to it."""
    text = " ".join((ROOT / "README.md").read_text().split())
    m = re.findall(re.escape(subject) + r" (?:exits|stops) with status (\d+)", text)
    assert len(m) == 1, f"the README states the status of {subject!r} {len(m)} times, not once"
    return int(m[0])


# make's status when a step fails, and the environment module's own
MAKE_FAILED = readme_status("make")
MAKE_ENV_FAILED = readme_status("`make env`")
ENVCHECK_FAILED = readme_status("`python -m nss.envcheck` run alone")


# found once, on the PATH the tests start with, so that a test may run make under a PATH without it
MAKE = shutil.which("make") or "make"


def make(*args, env=None):
    """`make ARGS` in the repository (env: the environment, else this one); returns the
    CompletedProcess (output captured)."""
    return subprocess.run([MAKE, "--no-print-directory", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def must(p):
    assert p.returncode == 0, f"{' '.join(p.args)} failed ({p.returncode}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return p


@pytest.fixture(scope="session")
def layout():
    must(make("layout"))
    d = BUILD / "layout"
    return dict(gds=d / "ls_b.gds", cdl=d / "ls_b.cdl", pex_cdl=d / "ls_b_pex.cdl")


@pytest.fixture(scope="session")
def extracted(layout):
    must(make("pex"))
    s = json.loads((BUILD / "pex" / "ls_b" / "pex_summary.json").read_text())
    return s


@pytest.fixture(scope="session")
def bench_schematic():
    must(make("bench"))
    return json.loads((BUILD / "bench" / "schematic" / "typical" / "results.json").read_text())


@pytest.fixture(scope="session")
def bench_extracted(extracted):
    must(make("post"))
    return json.loads((BUILD / "bench" / "extracted" / "typical" / "results.json").read_text())


def drop(part, key):
    """A mutation for a damaged copy of a nested mapping: d[part] loses `key`."""
    return lambda d: d[part].pop(key)


def put(part, key, value):
    """A mutation for a damaged copy of a nested mapping: d[part][key] = value."""
    return lambda d: d[part].__setitem__(key, value)
