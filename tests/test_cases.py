"""The cases that issues filed under shared/cases/, run from their copies in tests/fixtures/cases/
(`.ci/run` fails unless each copy equals the shared one). Each test states the case's expected
outcome as its README gives it."""
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import BUILD, MAKE_FAILED, ROOT, make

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
    assert p.returncode == MAKE_FAILED, p.stdout
    line = next((ln for ln in p.stdout.splitlines() if ln.startswith("FAIL: eye_vertical (schematic, typical)")), "")
    assert line.endswith("limit min 0.8 Vdd") and f" at {miss}," in line, p.stdout
    assert "spec check: FAIL" in p.stdout


# ---- c-lvs-fingers: a netlist whose finger count differs from the layout's fails LVS

def case_cdl(layout, name):
    """A copy of the kit-LVS netlist with the case's patch. The patches were written against the
    netlist of commit 2f7db39; where the sizing has moved on since (a line the patch removes is no
    longer there), the patch's own change is made on the device's current line instead: each
    parameter that its '+' line sets to another value than its '-' line gets the '+' value (the
    case's intent, a finger count that is not the layout's). That line must then differ."""
    import re
    import shutil
    from test_gates import OUT
    patch = CASES / "c-lvs-fingers" / f"{name}.patch"
    text = patch.read_text()
    assert text.startswith("DELIBERATE TEST BUG")
    OUT.mkdir(parents=True, exist_ok=True)
    dst = OUT / f"case-{name}.cdl"
    shutil.copy(layout["cdl"], dst)
    p = subprocess.run(["patch", "--no-backup-if-mismatch", "-s", str(dst)], stdin=patch.open(),
                       capture_output=True, text=True)
    if p.returncode == 0:
        assert dst.read_text() != layout["cdl"].read_text()
        return dst
    shutil.copy(layout["cdl"], dst)
    old = next(ln[1:] for ln in text.splitlines() if ln.startswith("-M"))
    new = next(ln[1:] for ln in text.splitlines() if ln.startswith("+M"))
    pa, pb = (dict(re.findall(r"(\w+)=(\S+)", x)) for x in (old, new))
    change = {k: v for k, v in pb.items() if pa.get(k) != v}
    device = old.split()[0]
    lines = dst.read_text().splitlines(keepends=True)
    i = next(j for j, ln in enumerate(lines) if ln.split()[:1] == [device])
    line = lines[i]
    for k, v in change.items():
        line = re.sub(rf"\b{k}=\S+", f"{k}={v}", line)
    assert change and line != lines[i], f"{name}: the case's change {change} leaves {lines[i]!r} as it is"
    lines[i] = line
    dst.write_text("".join(lines))
    return dst


@pytest.mark.parametrize("patch,device", [("i1p_ng5_to_4", "I1P"), ("i4p_ng1_to_2", "I4P")])
def test_lvs_fingers_case_fails_naming_the_device(layout, patch, device):
    from test_gates import lvs
    cdl = case_cdl(layout, patch)
    p, s = lvs(layout["gds"], cdl)
    assert p.returncode == MAKE_FAILED and s["verdict"] == "FAIL", s
    assert any(f"/{device} fingers:" in x for x in s["size_mismatches"]), s
    assert device in p.stdout


# ---- c-report-edit: a report that differs from its raw files or the specification fails

REPORT_EDIT = json.loads((CASES / "c-report-edit" / "mutations.json").read_text())["cases"]
# what the check must name for each case
NAMES = {"overstress_both": r"schematic: overstress in the report \(1\.1\) is not what its raw files give",
         "static_halved": r"schematic: static_current in the report .* is not what its raw files give",
         "commit_other": r"schematic: the report's commit 0123456789abcdef0123456789abcdef01234567 is not the commit of its run",
         "folders_other": r"schematic: the report names the run folders \['build/sim/bench/other/",
         "mid_level_moved": r"schematic: the report's run\.vth = 1\.\d+ is not the specification's 1\.8"}


def _path_set(d, dotted, value):
    *head, last = dotted.split(".")
    for k in head:
        d = d[k]
    d[last] = value


def _path_get(d, dotted):
    for k in dotted.split("."):
        d = d[k]
    return d


def mid_level_moved(rep):
    """The case's 'mid_level_moved': run.vth set to the report's own vop mean, and the eye and DC
    level figures (Python and ngspice's) set to what the raw file gives at that level, so that the
    report agrees with its raw file under its own stated conditions."""
    from nss import bench, ngspice
    from nss import spec as specmod
    vth = rep["detail"]["outputs"]["vop"]["mean"]
    cond = bench.Conditions(specmod.load(), "typical")
    cond.vth = vth
    per = bench.output_measures(cond, ngspice.Raw(BUILD / "sim" / "bench" / "schematic" / "typical" / "prbs" / "out.raw"))
    figs, _ = bench.row_figures(cond, per)
    rep["run"]["vth"] = vth
    for k in ("eye_vertical", "eye_horizontal", "dc_level"):
        rep["figures"][k] = rep["independent"][k] = figs[k]


@pytest.mark.parametrize("case", REPORT_EDIT, ids=[c["id"] for c in REPORT_EDIT])
def test_report_edit_case_fails_the_check_naming_it(case, bench_schematic, bench_extracted, layout, tmp_path):
    import re
    assert case["id"] in NAMES and case["expected"].startswith("check fails")
    rep = json.loads((BUILD / "bench" / "schematic" / "typical" / "results.json").read_text())
    if case["id"] == "mid_level_moved":
        mid_level_moved(rep)
    else:
        for k, v in (case.get("set") or {}).items():
            _path_set(rep, k, v)
        for k, f in (case.get("scale") or {}).items():
            _path_set(rep, k, _path_get(rep, k) * f)
    copy = tmp_path / "results.json"
    copy.write_text(json.dumps(rep, indent=1))
    p = make("check", f"REPORT={copy}")
    assert p.returncode == MAKE_FAILED, p.stdout
    assert re.search(NAMES[case["id"]], p.stdout), p.stdout
    run_line = next(ln for ln in p.stdout.splitlines() if ln.startswith("run schematic typical:"))
    assert "0123456789abcdef" not in run_line and "/other/" not in run_line, run_line
