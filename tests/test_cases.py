"""The cases that issues filed under shared/cases/, run from their copies in tests/fixtures/cases/
(`.ci/run` fails unless each copy equals the shared one). Each test states the case's expected
outcome as its README gives it."""
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import BUILD, ROOT, make

CASES = ROOT / "tests" / "fixtures" / "cases"


# ---- c-vom-eye: the rows stated for "the output" are judged on each output

# the case README's table: (vop height, vom height, vom width, the output that misses 960 mV)
VOM_EYE = {"dut_vom_plus_40fF": (1.087, 0.829, 0.836, "vom"),
           "dut_vop_plus_40fF": (0.905, 1.042, 0.937, "vop")}


def case_name(stem):
    return f"case-vom-eye-{stem}"


@pytest.fixture(scope="module")
def vom_eye_runs():
    """Both case netlists through the bench, as the schematic, in folders of their own."""
    def bench(stem):
        return subprocess.run([sys.executable, "-m", "nss.bench", "--dut", str(CASES / "c-vom-eye" / f"{stem}.spice"),
                               "--label", "schematic", "--name", case_name(stem)], cwd=ROOT, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    with ThreadPoolExecutor(max_workers=2) as ex:
        done = dict(zip(VOM_EYE, ex.map(bench, VOM_EYE)))
    for stem, p in done.items():
        assert p.returncode == 0, f"{stem}: {p.stdout}{p.stderr}"
    return {stem: json.loads((BUILD / "bench" / case_name(stem) / "typical" / "results.json").read_text())
            for stem in VOM_EYE}


@pytest.mark.parametrize("stem", list(VOM_EYE))
def test_vom_eye_case_heights_are_the_cases_own(vom_eye_runs, stem):
    out = vom_eye_runs[stem]["detail"]["outputs"]
    vop_h, vom_h, vom_w, _ = VOM_EYE[stem]
    assert out["vop"]["height"] == pytest.approx(vop_h, abs=5e-3)
    assert out["vom"]["height"] == pytest.approx(vom_h, abs=5e-3)
    assert out["vom"]["width"] == pytest.approx(vom_w, abs=5e-3)


@pytest.mark.parametrize("stem", list(VOM_EYE))
def test_vom_eye_case_fails_the_check_naming_the_output(vom_eye_runs, stem, bench_extracted, layout):
    name, miss = case_name(stem), VOM_EYE[stem][3]
    p = make("check", f"REPORT={BUILD / 'bench' / name / 'typical' / 'results.json'}",
             f"RAW={BUILD / 'sim' / 'bench' / name / 'typical' / 'prbs' / 'out.raw'}")
    assert p.returncode != 0, p.stdout
    line = next((ln for ln in p.stdout.splitlines() if ln.startswith("FAIL: eye_vertical (schematic, typical)")), "")
    assert line.endswith("limit min 0.8 Vdd") and f" at {miss}," in line, p.stdout
    assert "spec check: FAIL" in p.stdout

