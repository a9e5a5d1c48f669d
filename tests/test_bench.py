"""The real bench on the schematic and on the extracted netlist at typical (the session's runs of
`make bench` and `make post`): every Python figure against ngspice's own
measure of it in the same runs. The tolerances are far tighter than a factor of 2, a swapped edge
or sense, or a min taken for a max would leave (those move a figure by tens of percent)."""
import subprocess
import sys

import numpy as np
import pytest

from nss import bench, measure, netlist, ngspice
from nss import spec as specmod

from conftest import BUILD


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def run(request):
    """The session's bench reports (`make bench`, `make post`): each bench runs once per session."""
    res = request.getfixturevalue(f"bench_{request.param}")
    return res, BUILD / "bench" / request.param / "typical"


def devices_of(res):
    """The devices the report's bench held, with their nets as the bench named them."""
    if res["run"]["netlist"] == "schematic":
        return netlist.devices(netlist.render("spice"))
    from verification import pex
    s = specmod.load()
    return pex.devices((BUILD / "pex" / "ls_b" / "ls_b_extracted.spice").read_text(), s.block, s.ports)


# (figure, absolute tolerance, relative tolerance)
TOL = [("data_rate", 0, 0), ("eye_vertical", 2e-3, 0), ("eye_horizontal", 5e-3, 0),
       ("energy", 0, 1e-2), ("static_current", 0, 1e-3), ("overstress", 1e-3, 0),
       ("dc_level", 2e-4, 0)]


def test_every_figure_has_an_independent_value():
    assert {f for f, _, _ in TOL} == set(bench.FIGURES)


@pytest.mark.parametrize("fig,atol,rtol", TOL)
def test_figure_matches_ngspice(run, fig, atol, rtol):
    res, _ = run
    py, ng = res["figures"][fig], res["independent"][fig]
    assert np.isfinite(py) and np.isfinite(ng)
    assert py == pytest.approx(ng, abs=atol, rel=rtol), f"{fig}: Python {py:.6g}, ngspice {ng:.6g}"


def test_details_match_ngspice(run):
    res, _ = run
    d = res["detail"]
    assert d["bit_errors"] == d["independent_bit_errors"]
    assert set(d["outputs"]) == set(d["independent_outputs"]) == set(specmod.load().outputs)
    for o, mine in d["outputs"].items():
        theirs = d["independent_outputs"][o]
        assert mine["errors"] == theirs["errors"], o
        assert mine["latency"] == pytest.approx(theirs["latency"], abs=0.5e-12), o
        # the samples that ngspice measured sit at the centre of ngspice's own crossings' open interval
        assert mine["eye_centre"] == pytest.approx(theirs["centre"], abs=0.5e-12), o
        assert mine["mean"] == pytest.approx(theirs["mean"], abs=1e-3), o
        assert mine["height"] == pytest.approx(theirs["height"], abs=2e-3), o
        assert mine["width"] == pytest.approx(theirs["width"], abs=5e-3), o
    # the row's figure is the worst output on both sides
    for rid, key, pick in (("eye_vertical", "height", min), ("eye_horizontal", "width", min),
                           ("dc_level", "dc_level", max)):
        assert res["figures"][rid] == pick(x[key] for x in d["outputs"].values()), rid
        assert d["outputs"][d["worst"][rid]][key] == res["figures"][rid], rid
    for s, i in d["static_per_state"].items():
        assert i == pytest.approx(d["independent_static_per_state"][s], rel=1e-3)
        lv = d["static_levels"][s]
        for rail, i in lv["rails"].items():
            assert i == pytest.approx(lv["independent_rails"][rail], rel=1e-3, abs=1e-13), (s, rail)
    # every held device's every pair against ngspice's value for the same two nets
    ind, devs = d["independent_overstress_worst"]["table"], devices_of(res)
    for row in d["overstress_table"]:
        dev = next(x for x in devs if x["name"] == row["device"])
        for p in specmod.load().raw["overstress"]["pairs"]:
            a, b = dev[p[0]], dev[p[1]]
            want = 0.0 if a == b else ind.get(f"{a}-{b}")
            assert want is not None and row[p] == pytest.approx(want, abs=1e-4), (row["device"], p)
    # the worst pair is the same pair of nets on both sides
    w = d["overstress_worst"]
    dev = next(x for x in devs if x["name"] == w["device"])
    assert d["independent_overstress_worst"]["pair"] == f"{dev[w['pair'][0]]}-{dev[w['pair'][1]]}"


def test_results_file_names_its_run_and_has_its_eye(run):
    res, out = run
    assert (out / "eye.png").stat().st_size > 10_000
    assert res["run"]["netlist"] == out.parent.name and res["run"]["corner"] == "typical"
    assert res["run"]["commit"] and res["run"]["command"].startswith("ngspice")


def test_bench_judges_the_whole_pattern(run):
    res, _ = run
    s = specmod.load()
    d = res["detail"]
    assert d["bits_judged"] == s.bits == 127
    assert all(0 < x["latency"] < 2 / s.rate for x in d["outputs"].values())
    assert d["static_levels"]["vip_high"]["vop"] > 1.5 * s.vdd > d["static_levels"]["vip_high"]["vom"]
    assert d["energy_per_pin"]["vdd"] > 0           # the sources deliver the block's energy


def test_each_output_is_judged_against_the_bits_it_carries(run):
    """vom carries the inverse of the sent bits: against the sent bits the same eye code counts
    errors there; against its own bits it opens, and gives the report's figure for vom."""
    res, _ = run
    raw = ngspice.Raw(ngspice.SIM / f"bench/{res['run']['netlist']}/typical/prbs/out.raw")
    r, s = res["run"], specmod.load()
    c = bench.Conditions(s, "typical")
    e = measure.eye(raw.t, raw["v(vom)"], c.seq, r["ui"], r["t0"], r["vth"], r["lead_bits"], r["bits"])
    assert e["closed"] and e["errors"] > 0 and e["width"] == 0.0
    assert c.bits("vom") == [1 - b for b in c.seq] and c.bits("vop") == c.seq
    e = measure.eye(raw.t, raw["v(vom)"], c.bits("vom"), r["ui"], r["t0"], r["vth"], r["lead_bits"], r["bits"])
    assert not e["closed"] and e["height"] == res["detail"]["outputs"]["vom"]["height"]


def swapped_outputs() -> str:
    """The schematic with vop and vom swapped inside the block (its port line kept)."""
    lines = netlist.render("spice").splitlines(keepends=True)
    i = next(j for j, ln in enumerate(lines) if ln.startswith(".subckt"))
    body = "".join(lines[i + 1:]).replace("vop", "@").replace("vom", "vop").replace("@", "vom")
    return "".join(lines[:i + 1]) + body


def test_ports_out_of_order_are_refused():
    text = netlist.render("spice").replace("vip vim vop vom", "vip vim vom vop", 1)
    with pytest.raises(bench.BenchError, match="by position"):
        bench.Plan(specmod.load(), "typical", text, netlist.devices(text))


def test_a_lost_latch_fails_and_leaves_no_result(tmp_path):
    # the outputs swapped inside the block: at vip high the bench's vop sits low
    text = swapped_outputs()
    assert netlist.subckt_ports(text, "ls_b")[2:4] == ["vop", "vom"]
    (tmp_path / "results.json").write_text("{}")
    with pytest.raises(measure.MeasureError, match="lost to the latch"):
        bench.run_bench(text, netlist.devices(text), "typical", "pytest_swapped", tmp_path)
    assert not (tmp_path / "results.json").exists()


def test_cli_fails_clearly_on_a_missing_netlist(tmp_path):
    p = subprocess.run([sys.executable, "-m", "nss.bench", "--dut", str(tmp_path / "none.spice")],
                       capture_output=True, text=True)
    assert p.returncode != 0 and p.stderr.startswith("error:") and "not found" in p.stderr
