"""The specification and its loader: a malformed file fails with the row or key named, and the
limits and conditions that the spec check and the benches use are the design brief's own figures
(the design brief, the table for B at typical and the two further checks after it)."""
import copy

import pytest
import yaml

from nss import bench, check, netlist
from nss import spec as specmod
from nss.spec import SpecError

# The design brief's table for B at typical and its two further checks, retyped here from the
# brief (not from the specification file): (row, 'min' | 'max', limit in base units).
# Vdd is the core supply of 1.2 V, so 80 % of Vdd is 0.96 V.
VDD = 1.2
BRIEF = {
    "data_rate": ("min", 10e9),            # 10 Gb/s NRZ
    "eye_vertical": ("min", 0.8 * VDD),    # at least 80 % of Vdd
    "eye_horizontal": ("min", 0.6),        # at least 0.6 UI (0.5 UI at corners)
    "energy": ("max", 0.3e-12),            # at most 0.3 pJ/bit
    "static_current": ("max", 20e-6),      # at most 20 uA
    "dcd": ("max", 0.05),                  # at most 5 % UI over 40 Monte Carlo runs
    "area": ("max", 5000e-12),             # at most 5000 um2 (in m2)
    "overstress": ("max", 1.32),           # every sg13_lv terminal pair within 1.32 V
    "dc_level": ("max", 0.05),             # output mean within 5 % of 3Vdd/2
}
EYE_H_CORNERS = 0.5
MC_RUNS = 40


def raw_spec():
    return yaml.safe_load(specmod.SPEC_FILE.read_text())


def write(tmp_path, d, name="spec.yaml"):
    p = tmp_path / name
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    return p


def row_of(d, rid):
    return next(r for r in d["rows"] if r["id"] == rid)


# ---- the loader

def test_the_specification_loads():
    s = specmod.load()
    assert s.block == "ls_b"
    assert s.ports == ("vip", "vim", "vop", "vom", "vdd", "vddh", "vss")
    # both outputs are judged: vop carries the data, vom its complement
    assert s.outputs == {"vop": False, "vom": True}
    assert set(s.rows) == set(BRIEF)
    # an unchanged dump of the file loads to the same figures: the variants below differ only in
    # their one mutation
    assert specmod.parse(copy.deepcopy(raw_spec())).rows == s.rows


def _drop_row(d):
    d["rows"] = [r for r in d["rows"] if r["id"] != "energy"]


def _set(rid, key, value):
    def f(d):
        row_of(d, rid)[key] = value
    return f


def _port_dir(d):
    d["interface"]["ports"][2]["dir"] = "out"


def _port(i, **kw):
    def f(d):
        p = d["interface"]["ports"][i]
        for k, v in kw.items():
            if v is None:
                p.pop(k, None)
            else:
                p[k] = v
    return f


def _no_outputs(d):
    for p in d["interface"]["ports"]:
        if p["dir"] == "output":
            p["dir"], _ = "input", p.pop("carries")


def _unknown_row(d):
    d["rows"].append({"id": "jitter", "brief": "jitter at most 1 ps", "max": "1 ps"})


def _twice(d):
    d["rows"].append(copy.deepcopy(row_of(d, "area")))


def _corner_key(d):
    del d["corners"]["typical"]["dio"]


def _check_corner(d):
    d["checks"].append({"netlist": "schematic", "corner": "slow"})


def _condition_unit(d):
    d["conditions"]["vdd"] = "1.2 uA"


MALFORMED = [
    ("missing row", _drop_row, r"missing row\(s\): energy"),
    ("bad unit", _set("energy", "max", "0.3 pJ/bat"), r"row 'energy' max: unknown unit 'pJ/bat'"),
    ("wrong dimension", _set("static_current", "max", "20 mV"),
     r"row 'static_current' max: '20 mV' is a voltage, expected a current"),
    ("no unit", _set("area", "max", "5000"), r"row 'area' max: "),
    ("unknown top-level key", lambda d: d.update(limits={}), r"top level: unknown key\(s\) limits"),
    ("missing top-level key", lambda d: d.pop("corners"), r"top level: missing 'corners'"),
    ("unknown row key", _set("dcd", "maximum", "5 %UI"), r"row 'dcd': unknown key\(s\) maximum"),
    ("unknown row id", _unknown_row, r"row 'jitter': not a row of the design brief"),
    ("both min and max", _set("eye_vertical", "max", "1.2 V"), r"row 'eye_vertical': needs exactly one"),
    ("neither min nor max", lambda d: row_of(d, "energy").pop("max"), r"row 'energy': needs exactly one"),
    ("row given twice", _twice, r"row 'area': given twice"),
    ("bad port direction", _port_dir, r"interface: port .*'vop'.*'out'"),
    ("output without what it carries", _port(3, carries=None), r"output 'vom' needs 'carries'"),
    ("output carrying something unknown", _port(2, carries="inverse"), r"output 'vop' needs 'carries'"),
    ("input naming what it carries", _port(0, carries="data"), r"port 'vip' is not an output"),
    ("unknown port key", _port(1, polarity="+"), r"interface port 'vim': unknown key\(s\) polarity"),
    ("no output", _no_outputs, r"no output port"),
    ("corner missing a key", _corner_key, r"corner 'typical': needs"),
    ("check of an unknown corner", _check_corner, r"checks: .*'slow'"),
    ("condition of the wrong dimension", _condition_unit, r"conditions vdd: '1.2 uA' is a current"),
]


@pytest.mark.parametrize("what,mutate,match", MALFORMED, ids=[m[0] for m in MALFORMED])
def test_a_malformed_specification_fails_naming_the_row_or_key(tmp_path, what, mutate, match):
    d = raw_spec()
    mutate(d)
    with pytest.raises(SpecError, match=match):
        specmod.load(write(tmp_path, d))


def test_a_garbled_yaml_file_fails(tmp_path):
    text = specmod.SPEC_FILE.read_text()
    p = tmp_path / "spec.yaml"
    p.write_text(text.replace("rows:\n", "rows: [\n", 1))
    with pytest.raises(SpecError, match="not valid YAML"):
        specmod.load(p)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        specmod.load(tmp_path / "nothing.yaml")


def test_an_unknown_corner_is_refused():
    with pytest.raises(SpecError, match="unknown corner 'slow'"):
        specmod.load().corner("slow")


# ---- the limits and conditions against the design brief

@pytest.mark.parametrize("rid", list(BRIEF))
def test_each_limit_is_the_design_briefs(rid):
    kind, limit = BRIEF[rid]
    row = specmod.load().rows[rid]
    assert row.kind == kind, f"{rid}: a {row.kind} row, the brief gives a {kind}"
    assert row.limit == pytest.approx(limit, rel=1e-12), f"{rid}: {row.limit_text} is not the brief's figure"


def test_the_corner_eye_and_the_monte_carlo_count_are_the_briefs():
    s = specmod.load()
    assert s.rows["eye_horizontal"].limit_corners == pytest.approx(EYE_H_CORNERS, rel=1e-12)
    # only the horizontal eye has a corner limit in the brief
    assert [r for r in s.rows if s.rows[r].limit_corners is not None] == ["eye_horizontal"]
    assert row_of(s.raw, "dcd")["mc_runs"] == MC_RUNS


def test_conditions_corner_and_checks_are_the_briefs():
    s = specmod.load()
    assert s.vdd == pytest.approx(1.2) and s.vddh == pytest.approx(2.4) and s.temperature == pytest.approx(27)
    c = s.corner("typical")
    assert (c["mos_lv"], c["cap"], c["dio"]) == ("mos_tt", "cap_typ", "dio_tt")
    assert c["temp"] == pytest.approx(27) and c["vdd_v"] == pytest.approx(1.2)
    assert s.checks == (("schematic", "typical"), ("extracted", "typical"))
    assert s.rate == pytest.approx(10e9)
    assert s.raw["overstress"] == {"model": "sg13_lv", "pairs": ["gs", "gd", "ds", "gb", "db", "sb"]}


def passing_values(s):
    """Every row comfortably inside the brief's limit."""
    return {rid: (limit * 1.2 if kind == "min" else limit * 0.5) if rid != "data_rate" else limit
            for rid, (kind, limit) in BRIEF.items()}


NO_UNMET = dict(rows={}, not_built=[])


@pytest.mark.parametrize("rid", list(BRIEF))
def test_the_check_judges_at_the_briefs_figure(rid):
    """A millionth past the brief's figure, on the failing side, a row fails, and nothing else
    does; a millionth inside it, it passes; at its limit it passes ('at least' and 'at most'
    include it)."""
    s = specmod.load()
    kind, limit = BRIEF[rid]
    key = ("schematic", "typical")
    for value, fails in ((s.rows[rid].limit, False), (limit * (1 + 1e-6 if kind == "max" else 1 - 1e-6), True),
                         (limit * (1 - 1e-6 if kind == "max" else 1 + 1e-6), False)):
        vals = passing_values(s) | {rid: value}
        judged, failed = check.judge(s, {key: vals}, NO_UNMET)
        assert [f.split(" ")[0] for f in failed] == ([rid] if fails else []), (rid, value, failed)
        j = next(x for x in judged if x["row"] == rid)
        assert j["verdict"] == ("FAIL" if fails else "pass")


@pytest.mark.parametrize("value,fails", [(0.55, False), (0.5, False), (0.4999, True)])
def test_the_check_holds_the_horizontal_eye_at_an_extreme_corner_to_half_a_ui(tmp_path, value, fails):
    """The brief: 'at least 0.6 UI (0.5 UI at corners)'. The bench already passes the rate at an
    extreme corner with the corner limit (nss/bench.py, _eye_ok); the check must judge the eye
    row there with the same 0.5 UI, or a corner that the bench passes fails the check."""
    d = raw_spec()
    d["corners"]["fast_cold"] = {"mos_lv": "mos_ff", "cap": "cap_typ", "dio": "dio_tt",
                                 "temperature": "-40 degC", "vdd": "1.32 V"}
    d["checks"].append({"netlist": "schematic", "corner": "fast_cold"})
    s = specmod.load(write(tmp_path, d))
    vals = passing_values(s) | {"eye_horizontal": value}
    _, failed = check.judge(s, {("schematic", "fast_cold"): vals}, NO_UNMET)
    assert [f.split(" ")[0] for f in failed] == (["eye_horizontal"] if fails else []), failed


# ---- the benches render the specification's corner and conditions

def plan(s, corner="typical"):
    text = netlist.render("spice", spec=s)
    return bench.Plan(s, corner, text, netlist.devices(text))


def lines(deck):
    return [ln.strip() for ln in deck.splitlines()]


@pytest.mark.parametrize("deck", ["prbs", "static_high", "static_low"])
def test_bench_decks_use_the_specs_corner_temperature_and_rails(deck):
    p = plan(specmod.load())
    text = {"prbs": lambda: bench.prbs_deck(p), "static_high": lambda: bench.static_deck(p, True),
            "static_low": lambda: bench.static_deck(p, False)}[deck]()
    ls = lines(text)
    for want in (".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".lib cornerDIO.lib dio_tt",
                 ".temp 27", "VDD vdd 0 DC 1.2", "VDDH vddh 0 DC 2.4"):
        assert want in ls, f"{deck}: no line '{want}'"
    # one of each: no second corner section or temperature overrides the first
    assert sum(ln.startswith(".lib ") for ln in ls) == 3 and sum(ln.startswith(".temp") for ln in ls) == 1
    # the block is connected by the specification's port order, vss on ground
    assert "XDUT vip vim vop vom vdd vddh 0 ls_b" in ls
    if deck == "static_high":
        assert "VDP din 0 DC 1.2" in ls and "VDM dinb 0 DC 0" in ls
    if deck == "static_low":
        assert "VDP din 0 DC 0" in ls and "VDM dinb 0 DC 1.2" in ls
    if deck == "prbs":
        assert "VDP din 0 PWL(" in ls and "VDM dinb 0 PWL(" in ls


def test_bench_decks_follow_the_specification_not_a_copy(tmp_path):
    """Another corner in the specification reaches the decks: its sections, temperature and Vdd
    (the top rail stays at 2 Vdd)."""
    d = raw_spec()
    d["corners"]["slow_hot"] = {"mos_lv": "mos_ss", "cap": "cap_wcs", "dio": "dio_ss",
                                "temperature": "125 degC", "vdd": "1.08 V"}
    s = specmod.load(write(tmp_path, d))
    p = plan(s, "slow_hot")
    for text in (bench.prbs_deck(p), bench.static_deck(p, True)):
        ls = lines(text)
        for want in (".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".lib cornerDIO.lib dio_ss",
                     ".temp 125", "VDD vdd 0 DC 1.08", "VDDH vddh 0 DC 2.16"):
            assert want in ls, f"no line '{want}'"
        assert ".temp 27" not in ls and not any("mos_tt" in ln for ln in ls)
