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

from conftest import BUILD, FAULTS, make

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
    assert p.returncode != 0 and s["errors"] >= 1 and "M1.b" in s["per_rule"], s["per_rule"]
    p, s = lvs(gds, layout["cdl"])
    assert p.returncode == 0 and s["verdict"] == "PASS", s


@pytest.mark.parametrize("name", ["gds_short", "gds_open"])
def test_layout_short_and_open_fail_lvs_only(layout, name):
    gds = gds_fault(layout, name)
    p, s = lvs(gds, layout["cdl"])
    assert p.returncode != 0 and s["verdict"] == "FAIL" and s["kit_status"] == "FAIL", s
    p, s = drc(gds)
    assert p.returncode == 0 and s["errors"] == 0, s["per_rule"]


@pytest.mark.parametrize("name,why", [("cdl_w_plus_5nm", "kit"), ("cdl_l_plus_5nm", "kit"),
                                      ("cdl_ports_swapped", "port_order"), ("cdl_i1n_ng_minus_1", "fingers"),
                                      ("cdl_i3n_ng_plus_1", "fingers")])
def test_netlist_faults_fail_lvs(layout, name, why):
    cdl = cdl_fault(layout, name)
    p, s = lvs(layout["gds"], cdl)
    assert p.returncode != 0 and s["verdict"] == "FAIL", s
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


def test_cdl_fingers_sums_parallel_lines_and_refuses_unreadable_ones(tmp_path):
    from verification import lvs as lvsmod
    p = tmp_path / "x.cdl"
    p.write_text(".subckt x a b c d\nMA1 a g s b sg13_lv_nmos W=4u L=0.13u ng=2 m=1\n"
                 "MA2 s g a b sg13_lv_nmos W=6u\n+ L=0.13u ng=3\nMB a g s b sg13_lv_nmos W=1u L=0.5u ng=1 m=2\n"
                 "MC a h s b sg13_lv_nmos W=1u L=0.13u\nCC1 a b cap_cmim w=1u l=1u m=1\n.ends\n")
    # A1 and A2 are in parallel (drain and source swapped): 5 fingers each way; B has another L
    assert lvsmod.cdl_fingers(p) == {"A1": 5, "A2": 5, "B": 2, "C": 1}
    # L written two ways is one L (the deck reads values): 130n and 0.13u lines are in parallel
    p.write_text(".subckt x a b\nMA1 a g s b sg13_lv_nmos W=4u L=0.13u ng=2.0\nMA2 a g s b sg13_lv_nmos W=4u L=130n ng=3\n.ends\n")
    assert lvsmod.cdl_fingers(p) == {"A1": 5, "A2": 5}


@pytest.mark.parametrize("bad", ["ng=two", "ng=2.5", "m=1.5", "ng=0", "m=0", "L=x"])
def test_cdl_fingers_refuses_a_count_that_is_not_whole_or_unreadable(tmp_path, bad):
    """A count that cannot be made, or is not a whole number, stops the gate (never truncated)."""
    from verification import lvs as lvsmod
    p = tmp_path / "x.cdl"
    line = "MA1 a g s b sg13_lv_nmos W=4u L=0.13u ng=2 m=1"
    key = bad.split("=")[0]
    p.write_text(".subckt x a b\n" + re.sub(rf"\b{key}=\S+", bad, line) + "\n.ends\n")
    with pytest.raises(SystemExit):
        lvsmod.cdl_fingers(p)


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
