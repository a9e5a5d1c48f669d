"""The one template of ls_b rendered three ways: ngspice (X-calls, mm_ok=1), the kit-LVS CDL
(M/C/D cards, each isolbox's n-tub on a net of its own) and the klayout-pex CDL (one card per
finger). The three must hold the same devices, terminals and sizes."""
import re

import pytest
import yaml

from nss import netlist
from nss import spec as specmod
from nss.netlist import NetlistError

from conftest import drop as _del, put as _put

TEXT = {m: netlist.render(m) for m in netlist.MODES}
SIZING = yaml.safe_load(netlist.SIZING.read_text())
BOXES = ("ISO1", "ISO2", "ISO3")


def cards(text):
    """Device cards inside the .subckt: (prefix, name, nodes, model, {param: value})."""
    out = []
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith(("*", ".")):
            continue
        model_at = next(i for i, x in enumerate(t) if x.startswith(("sg13_", "cap_", "isolbox")))
        params = {}
        for kv in t[model_at + 1:]:
            k, v = kv.split("=", 1)
            params[k.lower()] = v
        out.append((t[0][0], t[0][1:], t[1:model_at], t[model_at], params))
    return out


def um(v):
    assert v.endswith("u"), v
    return float(v[:-1])


def normal(mode):
    """{device: (model, nodes, w total, l, ng)} with the pex fingers merged back into their
    device; the pex fingers' own layout is checked separately."""
    out = {}
    for pre, name, nodes, model, p in cards(TEXT[mode]):
        if mode == "pex" and model.startswith("sg13_"):
            base = re.sub(r"_\d+$", "", name)
            d, g, s, b = nodes
            if base != name and int(name.rsplit("_", 1)[1]) % 2:
                d, s = s, d                               # odd fingers swap drain and source
            w = um(p["w"])
            if base in out:
                m, n, wt, lt, ng = out[base]
                assert (m, n, lt) == (model, [d, g, s, b], um(p["l"])), f"{name} differs from its device"
                out[base] = (m, n, wt + w, lt, ng + 1)
            else:
                out[base] = (model, [d, g, s, b], w, um(p["l"]), 1)
            assert p["ng"] == "1", f"pex card {name} is not one finger"
        else:
            ng = int(p.get("ng", 1))
            out[name] = (model, nodes, um(p["w"]), um(p["l"]), ng)
    return out


def test_every_mode_renders_the_expected_devices():
    names = {"I1N", "I1P", "I2N", "I2P", "C1", "C2", "M3", "M4", "M5", "M6", "I3N", "I3P", "I4N", "I4P",
             "ISO1", "ISO2", "ISO3"}
    for mode in netlist.MODES:
        assert set(normal(mode)) == names, mode


@pytest.mark.parametrize("mode", ["lvs", "pex"])
def test_the_cdls_hold_the_spice_devices_differing_only_in_the_tub_net(mode):
    sp, other = normal("spice"), normal(mode)
    for name, (model, nodes, w, l, ng) in sp.items():
        m2, n2, w2, l2, ng2 = other[name]
        assert m2 == model, name
        assert (w2, l2, ng2) == pytest.approx((w, l, ng), rel=1e-5), f"{mode} {name}: size differs"
        if name in BOXES and mode == "lvs":
            assert n2[0] == nodes[0] and n2[2] == nodes[2], name
            assert n2[1] == f"tub_{name.lower()}" and nodes[1] == "vddh", name
        else:
            assert n2 == nodes, f"{mode} {name}: terminals {n2}, the ngspice netlist has {nodes}"


def test_the_sizes_are_the_sizing_files():
    z = SIZING
    sp = normal("spice")
    want = {"I1N": (z["i1"]["wn"], z["i1"]["ln"], z["i1"]["ngn"]), "I1P": (z["i1"]["wp"], z["i1"]["lp"], z["i1"]["ngp"]),
            "I2N": (z["i1"]["wn"], z["i1"]["ln"], z["i1"]["ngn"]), "I2P": (z["i1"]["wp"], z["i1"]["lp"], z["i1"]["ngp"]),
            "M3": (z["m3"]["w"], z["m3"]["l"], 1), "M4": (z["m3"]["w"], z["m3"]["l"], 1),
            "M5": (z["m5"]["w"], z["m5"]["l"], 1), "M6": (z["m5"]["w"], z["m5"]["l"], 1),
            "I3N": (z["latch"]["wn"], z["latch"]["ln"], z["latch"]["ngn"]),
            "I4N": (z["latch"]["wn"], z["latch"]["ln"], z["latch"]["ngn"]),
            "I3P": (z["latch"]["wp"], z["latch"]["lp"], z["latch"]["ngp"]),
            "I4P": (z["latch"]["wp"], z["latch"]["lp"], z["latch"]["ngp"]),
            "C1": (z["c1"]["w"], z["c1"]["l"], 1), "C2": (z["c1"]["w"], z["c1"]["l"], 1),
            "ISO1": (z["iso_n"]["w"], z["iso_n"]["l"], 1), "ISO2": (z["iso_n"]["w"], z["iso_n"]["l"], 1),
            "ISO3": (z["iso_l"]["w"], z["iso_l"]["l"], 1)}
    for name, (w, l, ng) in want.items():
        assert sp[name][2:] == pytest.approx((w, l, ng), rel=1e-9), name


def test_the_pex_cdl_has_one_card_per_finger():
    lvs = {name: (nodes, p) for pre, name, nodes, model, p in cards(TEXT["lvs"]) if model.startswith("sg13_")}
    pex = {name: (nodes, p) for pre, name, nodes, model, p in cards(TEXT["pex"]) if model.startswith("sg13_")}
    for name, (nodes, p) in lvs.items():
        ng = int(p["ng"])
        fingers = [name] if ng == 1 else [f"{name}_{f}" for f in range(ng)]
        assert sorted(n for n in pex if re.sub(r"_\d+$", "", n) == name) == sorted(fingers), name
        for f, fn in enumerate(fingers):
            fnodes, fp = pex[fn]
            assert um(fp["w"]) == pytest.approx(um(p["w"]) / ng, rel=1e-5), fn
            assert fp["l"] == p["l"] and fp["ng"] == "1", fn
            d, g, s, b = nodes
            assert fnodes == ([d, g, s, b] if f % 2 == 0 else [s, g, d, b]), fn


def test_every_spice_mos_card_has_mismatch_on():
    mos = [ln for ln in TEXT["spice"].splitlines() if re.search(r"\ssg13_\w+\s", ln)]
    assert len(mos) == 12
    for ln in mos:
        assert ln.startswith("X") and "mm_ok=1" in ln.split(), ln


@pytest.mark.parametrize("mode", netlist.MODES)
def test_subckt_ports_follow_the_specification(mode):
    assert netlist.subckt_ports(TEXT[mode], "ls_b") == list(specmod.load().ports)
    assert TEXT[mode].rstrip().splitlines()[-1] == ".ends ls_b"


@pytest.mark.parametrize("mode", ["lvs", "pex"])
def test_the_cdls_use_m_c_d_cards(mode):
    for pre, name, nodes, model, p in cards(TEXT[mode]):
        want = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C", "isolbox": "D"}[model]
        assert pre == want, f"{mode}: {pre}{name} is a {model}"
    assert not any(ln.startswith("X") for ln in TEXT[mode].splitlines())


def test_the_lvs_cdl_puts_each_tub_on_its_own_net():
    boxes = {name: nodes for pre, name, nodes, model, p in cards(TEXT["lvs"]) if model == "isolbox"}
    assert {n: nodes[1] for n, nodes in boxes.items()} == {"ISO1": "tub_iso1", "ISO2": "tub_iso2",
                                                           "ISO3": "tub_iso3"}
    # nothing else sits on a tub net
    others = [c for c in cards(TEXT["lvs"]) if c[3] != "isolbox"]
    assert not any(n.startswith("tub_") for c in others for n in c[2])
    for mode in ("spice", "pex"):
        assert "tub_" not in TEXT[mode]


def test_devices_reads_every_mode():
    for mode in netlist.MODES:
        devs = netlist.devices(TEXT[mode])
        sz = netlist.load_sizing()
        fingers = 2 * (sz["i1"]["ngn"] + sz["i1"]["ngp"] + sz["latch"]["ngn"] + sz["latch"]["ngp"]) + 4
        # one line per device, except the kpex CDL: one line per finger
        n = {"spice": 12, "lvs": 12, "pex": fingers}[mode]
        assert len(devs) == n, mode
        assert all(d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos") for d in devs)


def test_write_all_writes_the_three_renderings(tmp_path):
    paths = netlist.write_all(tmp_path)
    for mode, p in paths.items():
        assert p.name == netlist.FILES[mode] and p.read_text() == TEXT[mode]


# ---- malformed sizing and mode

def sizing_variant(tmp_path, mutate):
    d = yaml.safe_load(netlist.SIZING.read_text())
    mutate(d)
    p = tmp_path / "B.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


BAD_SIZING = [
    ("missing key", _del("i1", "wn"), r"i1\.wn must be a positive number, got None"),
    ("missing group", lambda d: d.pop("c1"), r"c1\.w must be a positive number"),
    ("negative", _put("m3", "w", -0.15), r"m3\.w must be a positive number, got -0\.15"),
    ("zero", _put("m5", "l", 0), r"m5\.l must be a positive number"),
    ("not a number", _put("iso_n", "w", "7u"), r"iso_n\.w must be a positive number"),
    ("non-integer fingers", _put("latch", "ngp", 1.5), r"latch\.ngp must be an integer"),
    ("non-integer fingers i1", _put("i1", "ngn", 2.5), r"i1\.ngn must be an integer"),
]


@pytest.mark.parametrize("what,mutate,match", BAD_SIZING, ids=[b[0] for b in BAD_SIZING])
def test_a_malformed_sizing_file_fails_naming_the_key(tmp_path, what, mutate, match):
    with pytest.raises(NetlistError, match=match):
        netlist.load_sizing(sizing_variant(tmp_path, mutate))


def test_a_missing_sizing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        netlist.load_sizing(tmp_path / "B.yaml")


def test_the_sizing_file_drives_the_rendering(tmp_path):
    s = netlist.load_sizing(sizing_variant(tmp_path, _put("m5", "l", 2.0)))
    text = netlist.render("spice", sizing=s)
    assert "XM5 vom vom n3 n1 sg13_lv_nmos w=0.15u l=2u ng=1 m=1 mm_ok=1" in text.splitlines()


def test_an_unknown_mode_fails():
    with pytest.raises(NetlistError, match="unknown netlist mode 'verilog'"):
        netlist.render("verilog")


def test_no_subckt_fails():
    with pytest.raises(NetlistError, match="no .subckt ls_c"):
        netlist.subckt_ports(TEXT["spice"], "ls_c")
