"""B's sign-off path on the real design, each step through its make target: layout, DRC, LVS,
extraction, the extracted bench and the spec check with the figures side by side; and each gate
fed a removed or garbled input, which must fail."""
import json
import shutil
from pathlib import Path

import pytest

from conftest import BUILD, MAKE_FAILED, make, must
from nss import spec as specmod


def test_make_help_lists_every_step():
    out = must(make("help")).stdout
    for t in ("all", "test", "bench", "layout", "drc", "lvs", "pex", "post", "check", "unmet"):
        assert f"  {t} " in out, t


def test_drc_is_clean(layout):
    p = must(make("drc"))
    s = json.loads((BUILD / "drc" / "ls_b" / "drc_summary.json").read_text())
    assert s["errors"] == 0 and s["per_rule"] == {}
    assert s["categories"] >= 500, "the full deck did not run"
    assert "DRC ls_b: PASS, 0 result(s)" in p.stdout, p.stdout


def test_lvs_matches_with_ports_and_tubs(layout):
    must(make("lvs"))
    s = json.loads((BUILD / "lvs" / "ls_b-ls_b" / "lvs_summary.json").read_text())
    assert s["verdict"] == "PASS" and s["kit_status"] == "PASS" and s["kit_match_line"]
    assert s["mismatches"] == [] and s["size_mismatches"] == [] and s["port_order"] == []
    assert s["tub_ties"] == [] and s["isolboxes"] == 3
    assert s["pairs"]["devices"] == 17 and s["pairs"]["pins"] == len(specmod.load().ports)


def test_extraction_keeps_every_device(extracted):
    # every finger of the drawn devices, as the kpex CDL lists them (one line per finger)
    from nss import netlist
    per = {}
    for d in netlist.devices(netlist.render("pex")):
        per[d["model"]] = per.get(d["model"], 0) + 1
    assert per == {"sg13_lv_nmos": 14, "sg13_lv_pmos": 22}, per
    assert extracted["devices"] == per | {"cap_cmim": 2, "isolbox": 3}
    assert len(extracted["tubs_tied"]) == 3
    assert extracted["resistors"] > 100 and extracted["capacitors"] > 100


def test_spec_check_holds_schematic_and_extracted(bench_schematic, bench_extracted, layout):
    p = make("check")
    out = p.stdout
    assert "schematic typical" in out and "extracted typical" in out, out
    assert "Unmet list" in out
    assert p.returncode == 0, out + p.stderr
    # the figures side by side, each the run that made it
    for row in specmod.load().rows:
        assert any(line.startswith(row) for line in out.splitlines()), row
    assert "commit" in bench_schematic["run"] and "commit" in bench_extracted["run"]


@pytest.fixture
def fault_dir(request):
    """A folder under build/faults/ for this test's damaged copies (emptied first)."""
    d = BUILD / "faults" / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


@pytest.fixture
def damaged(fault_dir, bench_schematic, bench_extracted, layout):
    """A copy of the schematic bench run (its report and its run folder) that a test may damage;
    the copied report names the copied folders. Returns (report, PRBS raw file) of the copy."""
    run = BUILD / "sim" / "bench" / "schematic" / "typical"
    shutil.copytree(run, fault_dir / "run")
    d = json.loads((BUILD / "bench" / "schematic" / "typical" / "results.json").read_text())
    d["run"]["folders"] = [str(fault_dir / "run" / Path(f).name) for f in d["run"]["folders"]]
    rep = fault_dir / "results.json"
    rep.write_text(json.dumps(d))
    return rep, fault_dir / "run" / "prbs" / "out.raw"


def test_the_copied_run_passes_the_check(damaged):
    rep, raw = damaged
    p = make("check", f"REPORT={rep}", f"RAW={raw}")
    assert "FAIL: schematic" not in p.stdout, p.stdout


def test_check_judges_the_raw_files_not_the_reports_word(damaged):
    """A report whose eye figure (and ngspice's) was edited to sit just past its limit: the check
    fails on the edit, and its table still holds what the raw files give."""
    rep, raw = damaged
    d = json.loads(rep.read_text())
    lim = specmod.load().rows["eye_vertical"].limit
    true = d["figures"]["eye_vertical"]
    d["figures"]["eye_vertical"] = d["independent"]["eye_vertical"] = lim - 1e-4
    rep.write_text(json.dumps(d))
    p = make("check", f"REPORT={rep}", f"RAW={raw}")
    assert p.returncode == MAKE_FAILED and "schematic: eye_vertical in the report" in p.stdout
    row = next(ln for ln in p.stdout.splitlines() if ln.startswith("eye_vertical "))
    assert f"{true * 1e3:.4g} mV" in row, row


def test_check_fails_on_a_removed_raw_file(damaged):
    rep, raw = damaged
    raw.unlink()
    p = make("check", f"RAW={raw}")
    assert p.returncode == MAKE_FAILED and "not found" in p.stderr


def test_check_fails_on_a_garbled_raw_file(damaged):
    rep, raw = damaged
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    p = make("check", f"RAW={raw}")
    assert p.returncode == MAKE_FAILED and "garbled raw file" in p.stderr


def test_check_fails_on_a_removed_or_garbled_report(damaged):
    rep, raw = damaged
    p = make("check", f"REPORT={rep.parent / 'none.json'}")
    assert p.returncode == MAKE_FAILED and "missing" in p.stderr
    rep.write_text(rep.read_text()[:500])
    p = make("check", f"REPORT={rep}")
    assert p.returncode == MAKE_FAILED and "garbled report" in p.stderr


def test_check_fails_when_the_report_is_not_its_raw_files(damaged):
    """A report whose figure was edited (kept in agreement with its independent value) no longer
    matches the raw file it names."""
    rep, raw = damaged
    d = json.loads(rep.read_text())
    d["figures"]["dc_level"] += 1e-4
    d["independent"]["dc_level"] += 1e-4
    rep.write_text(json.dumps(d))
    p = make("check", f"REPORT={rep}", f"RAW={raw}")
    assert p.returncode == MAKE_FAILED and "is not what its raw file" in p.stdout


def test_check_fails_on_the_schematic_run_given_as_the_extracted_one(damaged):
    """The schematic's run relabelled 'extracted', in the extracted column: its deck ran the
    schematic, not the extraction of the layout, and the check says so."""
    rep, raw = damaged
    d = json.loads(rep.read_text())
    d["run"]["netlist"] = "extracted"
    rep.write_text(json.dumps(d))
    p = make("check", f"REPORT_EXT={rep}", f"RAW_EXT={raw}")
    assert p.returncode == MAKE_FAILED and "FAIL: extracted: the DUT that its deck ran is not the extraction" in p.stdout, p.stdout


def test_check_fails_on_an_extraction_of_another_layout(damaged, fault_dir):
    """The extracted run checked beside a layout that is not the one it was extracted from (the
    GDS moved by one shape): the extraction names another GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(BUILD / "layout" / "ls_b.gds"))
    ly.top_cell().shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 160, 160))
    gds = fault_dir / "ls_b.gds"
    ly.write(str(gds))
    p = make("check", f"GDS={gds}")
    assert p.returncode == MAKE_FAILED and "FAIL: extracted: the extraction" in p.stdout and "not of the layout" in p.stdout, p.stdout


@pytest.fixture
def extraction_copy(fault_dir, bench_extracted):
    """A copy of the extraction and of kpex's output beside it, as `make pex` left them."""
    src = BUILD / "pex" / "ls_b"
    shutil.copytree(src / "kpex", fault_dir / "kpex")
    shutil.copy(src / "ls_b_extracted.spice", fault_dir)
    return fault_dir / "ls_b_extracted.spice"


def _kpex(path):
    from nss import check
    return check.kpex_problems("extracted", path, path.read_text())


def test_the_extraction_is_kpexs_output_finished(extraction_copy):
    assert _kpex(extraction_copy) == []


def _forged_schematic(path):
    from nss import netlist
    head = path.read_text().split("\n", 2)[:2]
    path.write_text("\n".join(head) + "\n" + netlist.render("spice"))


def _no_capacitors(path):
    path.write_text("".join(ln for ln in path.read_text().splitlines(keepends=True) if not ln.startswith("C")))


def _lvs_log_without_match(path):
    log = path.parent / "kpex" / "ls_b__ls_b" / "ls_b_lvs.log"
    log.write_text(log.read_text().replace("Congratulations! Netlists match.", ""))


def _no_kpex_folder(path):
    shutil.rmtree(path.parent / "kpex")


# an 'extraction' that is not kpex's: each must fail the binding, by name
FORGERIES = [("a schematic under copied source lines", _forged_schematic, "is not the finishing of kpex's output"),
             ("parasitic capacitors removed", _no_capacitors, "is not the finishing of kpex's output"),
             ("kpex's LVS without its match line", _lvs_log_without_match, "does not say the netlists match"),
             ("no kpex output beside it", _no_kpex_folder, "has no kpex output beside it")]


@pytest.mark.parametrize("what,forge,match", FORGERIES, ids=[f[0] for f in FORGERIES])
def test_an_extraction_that_is_not_kpexs_fails(extraction_copy, what, forge, match):
    forge(extraction_copy)
    got = _kpex(extraction_copy)
    assert len(got) == 1 and match in got[0], got


@pytest.mark.parametrize("target,var", [("drc", "GDS"), ("lvs", "GDS"), ("lvs", "CDL"), ("pex", "GDS")])
def test_gate_fails_on_a_missing_input(target, var, fault_dir, layout):
    p = make(target, f"{var}={fault_dir / 'missing.gds'}")
    assert p.returncode == MAKE_FAILED and "not found" in p.stderr


@pytest.mark.parametrize("target,var", [("drc", "GDS"), ("lvs", "GDS"), ("lvs", "CDL"), ("pex", "GDS")])
def test_gate_fails_on_a_garbled_input(target, var, fault_dir, layout):
    src = layout["gds"] if var == "GDS" else layout["cdl"]
    bad = fault_dir / f"garbled{src.suffix}"
    data = src.read_bytes()
    bad.write_bytes(data[: len(data) // 3] + b"\x00garbage" * 7)
    p = make(target, f"{var}={bad}")
    assert p.returncode == MAKE_FAILED, p.stdout + p.stderr
    assert "error: " in p.stderr or "FAIL" in p.stdout, p.stdout + p.stderr
