"""Planted faults: each a patch that this test applies to a copy under build/faults/ (a unified
diff for the LVS netlist, a KLayout script for the layout; each file's first lines say it is a
deliberate test bug). The named gate, and only it, must fail; every fault runs on every build."""
import importlib.util
import json
import re
import shutil
import subprocess
import sys

import klayout.db as db

import pytest

from conftest import BUILD, FAULTS, MAKE_FAILED, make

ROOT_CASES = FAULTS.parent

OUT = BUILD / "faults"


def gds_fault(layout, name):
    OUT.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(FAULTS))
    try:
        spec = importlib.util.spec_from_file_location(name, FAULTS / f"{name}.py")
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
    finally:
        sys.path.remove(str(FAULTS))
    assert mod.__doc__.startswith("DELIBERATE TEST BUG")
    ly = db.Layout()
    ly.read(str(layout["gds"]))
    mod.apply(ly, ly.cell("ls_b"))
    dst = OUT / f"{name}.gds"
    ly.write(str(dst))
    return dst


def cdl_fault(layout, name, folder=FAULTS):
    """A copy of the kit-LVS netlist under build/faults/ with the patch `folder`/`name`.patch."""
    OUT.mkdir(parents=True, exist_ok=True)
    patch = folder / f"{name}.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    dst = OUT / f"{name}.cdl"
    shutil.copy(layout["cdl"], dst)
    p = subprocess.run(["patch", "--no-backup-if-mismatch", "-s", str(dst)], stdin=patch.open(),
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply to the current netlist: {p.stdout}{p.stderr}"
    assert dst.read_text() != layout["cdl"].read_text()
    return dst


def drc(gds):
    p = make("drc", f"GDS={gds}")
    return p, json.loads((BUILD / "drc" / gds.stem / "drc_summary.json").read_text())


def lvs(gds, cdl):
    p = make("lvs", f"GDS={gds}", f"CDL={cdl}")
    return p, json.loads((BUILD / "lvs" / f"{gds.stem}-{cdl.stem}" / "lvs_summary.json").read_text())


def test_spacing_cut_fails_drc_only(layout):
    gds = gds_fault(layout, "gds_spacing_cut")
    p, s = drc(gds)
    assert p.returncode == MAKE_FAILED and s["errors"] >= 1 and "M1.b" in s["per_rule"], s["per_rule"]
    assert "DRC ls_b: FAIL," in p.stdout, p.stdout
    p, s = lvs(gds, layout["cdl"])
    assert p.returncode == 0 and s["verdict"] == "PASS", s


@pytest.mark.parametrize("name", ["gds_short", "gds_open"])
def test_layout_short_and_open_fail_lvs_only(layout, name):
    gds = gds_fault(layout, name)
    p, s = lvs(gds, layout["cdl"])
    assert p.returncode == MAKE_FAILED and s["verdict"] == "FAIL" and s["kit_status"] == "FAIL", s
    p, s = drc(gds)
    assert p.returncode == 0 and s["errors"] == 0, s["per_rule"]


@pytest.mark.parametrize("name,why", [("cdl_w_plus_5nm", "kit"), ("cdl_l_plus_5nm", "kit"),
                                      ("cdl_ports_swapped", "port_order"), ("cdl_i1n_ng_minus_1", "fingers"),
                                      ("cdl_i3n_ng_plus_1", "fingers")])
def test_netlist_faults_fail_lvs(layout, name, why):
    cdl = cdl_fault(layout, name)
    p, s = lvs(layout["gds"], cdl)
    assert p.returncode == MAKE_FAILED and s["verdict"] == "FAIL", s
    if why == "kit":
        assert s["kit_status"] == "FAIL"
    elif why == "fingers":
        # the kit deck merges fingers and passes: only the project's finger count sees it, and
        # names the one device
        assert s["kit_status"] == "PASS" and s["mismatches"] == [], s
        assert len(s["size_mismatches"]) == 1 and "fingers" in s["size_mismatches"][0], s
    else:
        # the kit deck matches pins by name and passes the swap: only the port-order check sees it
        assert s["kit_status"] == "PASS" and s["port_order"], s


# netlist faults that the kit deck passes and that only the LVS gate's reading of the netlist (as
# KLayout reads it) can see: (patch, the gate's complaint, the device it names)
READING_FAULTS = [("cdl_i1n_m2", "lines", "I1N"), ("cdl_i1n_unequal_fingers", "lines", "I1N"),
                  ("cdl_i1n_subckt_call_m2", "subcircuit call", "{'M': 2.0}"),
                  ("cdl_i2n_named_i1n_ng3", "on 2 MOS lines", "I1N"), ("cdl_iso1_ap_only", "no w and l", "ISO1"),
                  ("cdl_iso1_m2", "m=2", "ISO1"), ("cdl_i1n_extra_parameter", "parameter(s) NF", "I1N"),
                  ("cdl_i1n_parallel_upper_case", "fingers", "I1N"),
                  ("cdl_i3n_ng_on_indented_continuation", "fingers", "I3N"),
                  ("cdl_i3n_ng_before_comment", "fingers", "I3N"), ("cdl_i1n_junctions_stated", "junctions", "I1N"),
                  ("cdl_iso1_ap_not_wl", "a=", "ISO1"), ("cdl_i1n_decoy_after_end", "fingers", "I1N"),
                  ("cdl_i1n_decoy_subckt", "fingers", "I1N")]


@pytest.fixture(scope="module")
def reading_runs(layout):
    """Each READING_FAULTS netlist through the LVS gate, two at a time: {patch: (process, summary)}."""
    from concurrent.futures import ThreadPoolExecutor
    cdls = {name: cdl_fault(layout, name) for name, _, _ in READING_FAULTS}
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(cdls, ex.map(lambda c: lvs(layout["gds"], c), cdls.values())))


@pytest.mark.parametrize("name,what,device", READING_FAULTS, ids=[f[0] for f in READING_FAULTS])
def test_a_netlist_the_kit_deck_passes_fails_the_gate_naming_the_device(reading_runs, name, what, device):
    p, s = reading_runs[name]
    assert p.returncode == MAKE_FAILED and s["verdict"] == "FAIL", s
    assert s["kit_status"] == "PASS" and s["mismatches"] == [] and s["port_order"] == [], s
    hits = [x for x in s["size_mismatches"] if device in x and what in x]
    assert len(hits) >= 1 and len({x.split(":")[0] for x in s["size_mismatches"]}) == 1, s


def test_ports_swapped_behind_a_separator_fail_the_port_order(layout):
    """The ports read as KLayout reads them: a right .subckt line hidden in a comment (after 0x1c)
    does not hide the swapped one that the deck reads."""
    p, s = lvs(layout["gds"], cdl_fault(layout, "cdl_ports_swapped_behind_a_separator"))
    assert p.returncode == MAKE_FAILED and s["verdict"] == "FAIL" and s["kit_status"] == "PASS" and s["port_order"], s


def test_tub_contacts_removed_fail_the_tub_tie_only(layout):
    """The two n-tubs left floating under rings that stay on vddh: only the tub tie sees it."""
    p, s = lvs(gds_fault(layout, "gds_tub_contacts_removed"), layout["cdl"])
    assert p.returncode == MAKE_FAILED and s["verdict"] == "FAIL" and s["kit_status"] == "PASS" and s["mismatches"] == [] and s["size_mismatches"] == [], s
    assert len(s["tub_ties"]) == 2 and all("expected vddh" in x for x in s["tub_ties"]), s


# the same netlist written another way (tests/cases/lvs/): each must pass, as it passes the deck
SAME_NETLISTS = ["cdl_i1n_in_a_subcircuit", "cdl_subckt_line_continued", "cdl_i1n_w_in_metres",
                 "cdl_c1_value_before_model", "upper_case"]


def same_netlist(layout, name):
    OUT.mkdir(parents=True, exist_ok=True)
    dst = OUT / f"{name}.cdl"
    if name == "upper_case":            # every name and keyword in upper case, as some tools write
        dst.write_text(layout["cdl"].read_text().upper())
        return dst
    patch = ROOT_CASES / "lvs" / f"{name}.patch"
    assert patch.read_text().startswith("TEST INPUT, not a bug")
    shutil.copy(layout["cdl"], dst)
    subprocess.run(["patch", "--no-backup-if-mismatch", "-s", str(dst)], stdin=patch.open(), check=True)
    assert dst.read_text() != layout["cdl"].read_text()
    return dst


@pytest.fixture(scope="module")
def same_runs(layout):
    from concurrent.futures import ThreadPoolExecutor
    cdls = {n: same_netlist(layout, n) for n in SAME_NETLISTS}
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(cdls, ex.map(lambda c: lvs(layout["gds"], c), cdls.values())))


@pytest.mark.parametrize("name", SAME_NETLISTS)
def test_the_same_netlist_written_another_way_passes(same_runs, name):
    p, s = same_runs[name]
    assert p.returncode == 0 and s["verdict"] == "PASS", s


def test_a_netlist_the_kit_cannot_read_stops_the_gate_quoting_the_kit(layout):
    """A netlist the kit's reader stops on (W from a .param): no verdict, never a pass, and the
    gate's message carries the kit's own error line."""
    patch = ROOT_CASES / "lvs" / "cdl_i1n_w_from_param.patch"
    assert patch.read_text().startswith("TEST INPUT, not a bug")
    OUT.mkdir(parents=True, exist_ok=True)
    dst = OUT / "cdl_i1n_w_from_param.cdl"
    shutil.copy(layout["cdl"], dst)
    subprocess.run(["patch", "--no-backup-if-mismatch", "-s", str(dst)], stdin=patch.open(), check=True)
    p = make("lvs", f"GDS={layout['gds']}", f"CDL={dst}")
    assert p.returncode == MAKE_FAILED and "gave no verdict" in p.stderr and "the kit says: ERROR:" in p.stderr, p.stderr


def _read(tmp_path, text):
    from verification import lvs as lvsmod
    p = tmp_path / "x.cdl"
    p.write_text(text)
    return lvsmod.cdl_devices(p, "x")


def test_the_gates_reading_follows_klayouts(tmp_path):
    """Lines in parallel (drain and source swapped, nets in any case) share a key; L is read by
    value; a continuation line and a comment are read as KLayout reads them; lines after '.end'
    and in other subcircuits are not the block's."""
    devs, boxes, problems, pins = _read(tmp_path, ".subckt x a b c d\nMA1 a g s b sg13_lv_nmos W=4u L=0.13u ng=2 m=1\n"
                                  "MA2 S G A B sg13_lv_nmos W=6u\n   + L=130n ng=3 ; ng=1\n"
                                  "MB a g s b sg13_lv_nmos W=1u L=0.5u ng=1 m=2\nCC1 a b cap_cmim w=1u l=1u m=1\n"
                                  "DISO a t b isolbox l=2u w=3u\n.ends\n.subckt y a\nMA1 a a a a sg13_lv_nmos W=1u L=1u\n"
                                  ".ends\n.end\nMA1 a b c d sg13_lv_nmos W=1u L=1u ng=9\n")
    by = {d["name"]: d for d in devs}
    assert set(by) == {"A1", "A2", "B"} and problems == [] and pins == ["A", "B", "C", "D"]
    assert by["A1"]["key"] == by["A2"]["key"] != by["B"]["key"]
    assert (by["A2"]["ng"], by["B"]["m"], by["A1"]["junctions"]) == (3, 2, {})
    assert boxes == [("ISO", {"L": pytest.approx(2e-6), "W": pytest.approx(3e-6)})]


@pytest.mark.parametrize("bad", ["ng=2.5", "m=1.5", "ng=0", "m=0"])
def test_the_gates_reading_refuses_a_count_that_is_not_whole(tmp_path, bad):
    """A count that is not a whole number of at least 1 is named (the gate then stops, never truncates)."""
    key = bad.split("=")[0]
    line = re.sub(rf"\b{key}=\S+", bad, "MA1 a g s b sg13_lv_nmos W=4u L=0.13u ng=2 m=1")
    assert any(f"A1: {key}=" in x for x in _read(tmp_path, ".subckt x a b\n" + line + "\n.ends\n")[2])


def test_the_gates_reading_stops_on_a_netlist_klayout_cannot_read(tmp_path):
    with pytest.raises(SystemExit):
        _read(tmp_path, ".subckt x a b\nMA1 a g s b sg13_lv_nmos W=4u L=0.13u ng=two\n.ends\n")


@pytest.mark.parametrize("key", ["ngn", "ngp"])
def test_the_layout_refuses_a_latch_it_cannot_wire(monkeypatch, tmp_path, key):
    """The generator wires the latch devices' first source and drain strips only: a sizing with
    more latch fingers stops it with a clear error rather than drawing fingers left unconnected."""
    from layout import ls_b
    from nss import netlist
    s = netlist.load_sizing()
    s["latch"][key] = 2
    monkeypatch.setattr(ls_b.netlist, "load_sizing", lambda: s)
    with pytest.raises(SystemExit, match=rf"latch\.{key} = 2 .* one finger only"):
        ls_b.Layout(tmp_path)


def test_the_layout_is_the_same_bytes_each_time(tmp_path):
    """No time stamps in the GDS: the extraction's record of its layout (sha256) holds until the
    drawing changes, and a layout drawn again is not taken for another one."""
    from layout import ls_b
    for d in ("a", "b"):
        lay = ls_b.Layout(tmp_path / d).build()
        lay.k.write(tmp_path / d / "ls_b.gds")
    assert (tmp_path / "a" / "ls_b.gds").read_bytes() == (tmp_path / "b" / "ls_b.gds").read_bytes()
