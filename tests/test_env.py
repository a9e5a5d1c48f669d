"""`make env` names each missing tool, kit file, variable and Python 3.12, and exits with the status
that the README states; `python -m nss.envcheck` alone exits with the status the README states for it.
The statuses are read from the README's sentences, so a sentence and the behaviour cannot part."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ENVCHECK_FAILED, MAKE_ENV_FAILED, MAKE_FAILED, ROOT, make
from nss import envcheck

# the tools the README's set-up names (python3 also has a test of its own, on a clone without a venv)
TOOLS = ["python3", "ngspice", "klayout", "git", "make", "patch"]


def base_env(**change):
    env = dict(os.environ)
    for k, v in change.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return env


def path_without(tool: str, where: Path) -> str:
    """A PATH of one folder that holds every program of the real PATH except `tool`."""
    where.mkdir(parents=True, exist_ok=True)
    for d in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for f in sorted(os.listdir(d)):
            link = where / f
            if f != tool and not link.exists() and not link.is_symlink() and os.access(os.path.join(d, f), os.X_OK):
                link.symlink_to(os.path.join(d, f))
    return str(where)


def fake_kit(tmp: Path, leave_out: str | None) -> Path:
    """A PDK_ROOT whose ihp-sg13g2 holds every file the check looks for except `leave_out`."""
    kit = tmp / "pdk" / "ihp-sg13g2"
    for f in envcheck.KIT_FILES:
        if f == leave_out:
            continue
        p = kit / f
        p.parent.mkdir(parents=True, exist_ok=True)
        if f.endswith("_lib"):
            p.mkdir()
        else:
            p.write_text("")
    return tmp / "pdk"


def assert_named(p, *names):
    errors = [l for l in p.stderr.splitlines() if l.startswith("error: ")]
    for n in names:
        assert any(n in l for l in errors), f"{n!r} not named; stderr:\n{p.stderr}"
    assert "environment ok" not in p.stdout, p.stdout


def test_the_readme_states_make_s_status_and_the_module_s():
    # make returns 2 for any failed recipe (GNU make's manual, "Exit Status"); the module returns 1
    assert (MAKE_FAILED, MAKE_ENV_FAILED, ENVCHECK_FAILED) == (2, 2, 1)


def test_make_env_passes_here():
    p = make("env", env=base_env())
    assert p.returncode == 0 and "environment ok" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_make_env_without_pdk_root(value):
    p = make("env", env=base_env(PDK_ROOT=value))
    assert p.returncode == MAKE_ENV_FAILED, p.stderr
    assert_named(p, "PDK_ROOT is not set")


def test_make_env_with_pdk_root_holding_no_kit(tmp_path):
    p = make("env", env=base_env(PDK_ROOT=str(tmp_path)))
    assert p.returncode == MAKE_ENV_FAILED, p.stderr
    assert_named(p, f"PDK_ROOT={tmp_path} holds no ihp-sg13g2 kit")


def test_the_fake_kit_is_whole(tmp_path):
    """the fake kit of the next test passes when it leaves nothing out, so a miss there is the file's"""
    p = make("env", env=base_env(PDK_ROOT=str(fake_kit(tmp_path, None))))
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("missing", envcheck.KIT_FILES)
def test_make_env_with_a_kit_file_missing(tmp_path, missing):
    p = make("env", env=base_env(PDK_ROOT=str(fake_kit(tmp_path, missing))))
    assert p.returncode == MAKE_ENV_FAILED, p.stderr
    assert_named(p, f"kit file missing: $PDK_ROOT/ihp-sg13g2/{missing}")


@pytest.mark.parametrize("tool", TOOLS)
def test_make_env_without_a_tool(tmp_path, tool):
    p = make("env", env=base_env(PATH=path_without(tool, tmp_path / "bin")))
    assert p.returncode == MAKE_ENV_FAILED, p.stderr
    assert_named(p, f"tool not on PATH: {tool} ")


def test_make_env_names_every_miss_at_once(tmp_path):
    p = make("env", "PY312=", env=base_env(PDK_ROOT=None, PATH=path_without("ngspice", tmp_path / "bin")))
    assert p.returncode == MAKE_ENV_FAILED, p.stderr
    assert_named(p, "PDK_ROOT is not set", "tool not on PATH: ngspice ", "no Python 3.12 found")


@pytest.mark.parametrize("py,named", [("", "no Python 3.12 found"),
                                      ("/nonexistent/python3.12", "does not run"),
                                      (sys.executable, "is not a working Python 3.12")],
                         ids=["none", "not there", "another version"])
def test_make_env_without_python_3_12(py, named):
    assert sys.version_info[:2] != (3, 12), "the project's venv is the other version this test needs"
    p = make("env", f"PY312={py}", env=base_env())
    assert p.returncode == MAKE_ENV_FAILED, p.stderr
    assert_named(p, named)


def test_make_env_without_python3_names_it_before_the_venv(tmp_path):
    # a fresh clone: the venv is still to be made, and python3 (which makes it) is not on PATH
    env = base_env(PATH=path_without("python3", tmp_path / "bin"))
    p = make("env", f"VENV={tmp_path / 'venv'}", env=env)
    assert p.returncode == MAKE_ENV_FAILED, p.stderr
    assert "error: tool not on PATH: python3 " in p.stderr, p.stderr
    assert not (tmp_path / "venv").exists()


def test_the_module_alone_exits_with_its_status():
    p = subprocess.run([sys.executable, "-m", "nss.envcheck"], cwd=ROOT, env=base_env(PDK_ROOT=None),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == ENVCHECK_FAILED, p.stderr
    assert_named(p, "PDK_ROOT is not set")
