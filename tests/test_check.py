"""The spec check (nss/check.py), without a simulator.

Inputs: the bench reports copied into tests/cases/check/ from a real bench run at typical, and a
synthetic bench run: nss.bench.run_bench itself, with ngspice replaced by a stand-in that answers
its three kinds of run (the operating points, the PRBS transient, the post pass) from synthetic
waveforms and writes a real ngspice binary raw file. Where the build holds a real bench run
(reports and raw files), the whole check also runs on a copy of it; otherwise on the synthetic one.
"""
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
import yaml

from nss import bench, check, measure, netlist, ngspice
from nss import spec as specmod
from nss.check import CheckError

from conftest import drop as _del, put as _put

SPEC = specmod.load()
COND = bench.Conditions(SPEC, "typical")
CASES = Path(__file__).parent / "cases" / "check"
KEYS = [("schematic", "typical"), ("extracted", "typical")]
NO_UNMET = dict(rows={}, not_built=[])


def case_report(netlist_name):
    return json.loads((CASES / f"results_{netlist_name}_typical.json").read_text())


# ---- judging each row

def inside(rid, rel=0.0):
    """A value `rel` inside the row's limit (rel=0: the limit itself)."""
    r = SPEC.rows[rid]
    return r.limit * (1 + rel if r.kind == "min" else 1 - rel)


def outside(rid, rel=1e-6):
    r = SPEC.rows[rid]
    return r.limit * (1 - rel if r.kind == "min" else 1 + rel)


def all_pass():
    return {rid: inside(rid, 0.1) if rid != "data_rate" else inside(rid) for rid in SPEC.rows}


def test_the_rows_judged_are_min_and_max_rows():
    kinds = {r.kind for r in SPEC.rows.values()}
    assert kinds == {"min", "max"}


@pytest.mark.parametrize("key", KEYS, ids=[k[0] for k in KEYS])
@pytest.mark.parametrize("rid", list(SPEC.rows))
def test_one_row_just_past_its_limit_fails_alone(rid, key):
    """Every other row and the other netlist pass; this one row at this one netlist is a
    millionth past its limit on the failing side: exactly that fails. Just inside, all pass."""
    vals = {k: all_pass() for k in KEYS}
    vals[key] = vals[key] | {rid: outside(rid)}
    judged, fails = check.judge(SPEC, vals, NO_UNMET)
    assert len(fails) == 1 and fails[0].startswith(f"{rid} ({key[0]}, {key[1]}): FAIL"), fails
    bad = [(j["row"], j["netlist"]) for j in judged if j["verdict"] != "pass"]
    assert bad == [(rid, key[0])]
    for rel in (0.0, 1e-6):
        vals[key] = vals[key] | {rid: inside(rid, rel)}
        judged, fails = check.judge(SPEC, vals, NO_UNMET)
        assert fails == [] and all(j["verdict"] == "pass" for j in judged), (rid, rel, fails)
        assert len(judged) == len(SPEC.rows) * len(KEYS)


def unmet_with(rid, key, extra_not_built=()):
    e = dict(row=rid, netlist=key[0], corner=key[1], best="x", reason="y", attempts=[])
    return dict(rows={(rid,) + key: e}, not_built=list(extra_not_built))


@pytest.mark.parametrize("key", KEYS, ids=[k[0] for k in KEYS])
@pytest.mark.parametrize("rid", ["eye_vertical", "static_current"])
def test_a_listed_row_that_misses_does_not_fail_only_at_its_netlist(rid, key):
    vals = {k: all_pass() | {rid: outside(rid)} for k in KEYS}
    judged, fails = check.judge(SPEC, vals, unmet_with(rid, key))
    other = next(k for k in KEYS if k != key)
    assert [f.split(":")[0] for f in fails] == [f"{rid} ({other[0]}, {other[1]})"]
    j = next(j for j in judged if (j["row"], j["netlist"]) == (rid, key[0]))
    assert j["verdict"] == "UNMET (listed)"
    lines = check.unmet_lines(unmet_with(rid, key), judged)
    assert any(ln.startswith(f"row {rid} ({key[0]}, typical)") and "best x; y" in ln for ln in lines)
    assert any(ln.startswith(f"row {rid} ({other[0]}, typical)") and "not on the list" in ln for ln in lines)


@pytest.mark.parametrize("key", KEYS, ids=[k[0] for k in KEYS])
def test_a_listed_row_that_passes_fails(key):
    vals = {k: all_pass() for k in KEYS}
    _, fails = check.judge(SPEC, vals, unmet_with("energy", key))
    assert fails == [f"energy ({key[0]}, typical): FAIL: passes but is on the unmet list, "
                     f"value {check.fmt('energy', vals[key]['energy'])}, limit max 0.3 pJ/bit"]


def test_a_row_without_a_figure_fails_unless_not_built_names_it():
    vals = {k: all_pass() | {"dcd": None} for k in KEYS}
    _, fails = check.judge(SPEC, vals, NO_UNMET)
    assert sorted(fails) == sorted(f"dcd ({k[0]}, typical): FAIL: no figure, value -, limit max 5 %UI"
                                   for k in KEYS)
    # a not_built item naming another row does not cover it
    _, fails = check.judge(SPEC, vals, dict(rows={}, not_built=[dict(item="mc", rows=["area"])]))
    assert len(fails) == 2
    judged, fails = check.judge(SPEC, vals, dict(rows={}, not_built=[dict(item="mc", rows=["dcd"])]))
    assert fails == [] and {j["verdict"] for j in judged if j["row"] == "dcd"} == {"NOT BUILT"}


def test_a_listed_row_without_a_figure_still_fails():
    vals = {k: all_pass() | {"area": None} for k in KEYS}
    _, fails = check.judge(SPEC, vals, unmet_with("area", KEYS[0]))
    assert len(fails) == 2 and all("no figure" in f for f in fails)


# ---- the unmet file

def write_yaml(path, d):
    path.write_text(yaml.safe_dump(d, sort_keys=False))
    return path


def unmet_doc():
    return yaml.safe_load(check.UNMET.read_text())


def test_the_unmet_file_loads():
    u = check.load_unmet(check.UNMET, SPEC)
    assert set(u) == {"rows", "not_built"}
    assert any("dcd" in (e.get("rows") or []) for e in u["not_built"])


ROW_ENTRY = dict(row="overstress", netlist="extracted", corner="typical", best="1.33 V",
                 reason="hand analysis", attempts=["a", "b", "c"])


def _entry(**kw):
    return lambda d: d.__setitem__("rows", [dict(ROW_ENTRY, **kw)])


def _entry_without(key):
    return lambda d: d.__setitem__("rows", [{k: v for k, v in ROW_ENTRY.items() if k != key}])


BAD_UNMET = [
    ("missing not_built", lambda d: d.pop("not_built"), r"needs exactly the keys 'rows' and 'not_built'"),
    ("missing rows", lambda d: d.pop("rows"), r"needs exactly the keys"),
    ("extra key", lambda d: d.update(notes=[]), r"needs exactly the keys"),
    ("unknown row", _entry(row="jitter"), r"unknown row 'jitter'"),
    ("row entry missing attempts", _entry_without("attempts"), r"a row entry needs .*attempts"),
    ("row entry missing reason", _entry_without("reason"), r"a row entry needs .*reason"),
    ("not_built without item", lambda d: d["not_built"].append({"rows": ["dcd"]}), r"not_built entry needs 'item'"),
    ("not_built unknown row", lambda d: d["not_built"].append({"item": "x", "rows": ["jitter"]}),
     r"not_built item 'x' names unknown row 'jitter'"),
    ("not_built extra key", lambda d: d["not_built"].append({"item": "x", "why": "y"}), r"not_built entry"),
    ("unknown netlist", _entry(netlist="layout"), r"layout"),
    ("unknown corner", _entry(corner="slow"), r"slow"),
]


@pytest.mark.parametrize("what,mutate,match", BAD_UNMET, ids=[b[0] for b in BAD_UNMET])
def test_a_malformed_unmet_file_fails(tmp_path, what, mutate, match):
    """An entry for a netlist or corner that the check does not hold would never match a verdict:
    it would stand on the list unseen (never printed, never judged), so it is malformed too."""
    d = unmet_doc()
    mutate(d)
    with pytest.raises(CheckError, match=match):
        check.load_unmet(write_yaml(tmp_path / "unmet.yaml", d), SPEC)


def test_a_well_formed_row_entry_loads(tmp_path):
    d = unmet_doc()
    d["rows"] = [ROW_ENTRY]
    u = check.load_unmet(write_yaml(tmp_path / "unmet.yaml", d), SPEC)
    assert set(u["rows"]) == {("overstress", "extracted", "typical")}


def test_a_garbled_or_missing_unmet_file_fails(tmp_path):
    p = tmp_path / "unmet.yaml"
    p.write_text(check.UNMET.read_text().replace("not_built:\n", "not_built: [\n", 1))
    with pytest.raises(CheckError, match="not valid YAML"):
        check.load_unmet(p, SPEC)
    with pytest.raises(CheckError, match="missing"):
        check.load_unmet(tmp_path / "none.yaml", SPEC)


# ---- reports

def write_json(path, d):
    path.write_text(json.dumps(d, indent=1))
    return path


@pytest.mark.parametrize("name", ["schematic", "extracted"])
def test_the_case_reports_load(name):
    r = check.load_report(CASES / f"results_{name}_typical.json", name, "typical")
    assert set(check.BENCH_FIGURES) <= set(r["figures"])


BAD_REPORT = [
    ("missing figure", _del("figures", "energy"), r"garbled report: missing or bad 'energy'"),
    ("missing independent figure", _del("independent", "overstress"), r"missing or bad 'overstress'"),
    ("NaN figure", _put("figures", "eye_vertical", float("nan")), r"figures eye_vertical is not a number: nan"),
    ("infinite figure", _put("independent", "energy", float("inf")), r"independent energy is not a number"),
    ("figure as text", _put("figures", "dc_level", "0.02"), r"figures dc_level is not a number"),
    ("no figures", lambda r: r.pop("figures"), r"missing or bad 'figures'"),
    ("no commit", _del("run", "commit"), r"missing or bad 'commit'"),
    ("empty commit", _put("run", "commit", ""), r"does not name the commit"),
    ("no timing", _del("run", "ui"), r"missing or bad 'ui'"),
    ("no window", lambda r: r["detail"].pop("window"), r"missing or bad 'window'"),
    ("short window", lambda r: r["detail"].__setitem__("window", [1e-9]), r"window"),
    ("other netlist", _put("run", "netlist", "extracted"), r"report of extracted at typical, expected schematic"),
    ("other corner", _put("run", "corner", "slow"), r"report of schematic at slow, expected schematic at typical"),
]


@pytest.mark.parametrize("what,mutate,match", BAD_REPORT, ids=[b[0] for b in BAD_REPORT])
def test_a_bad_report_fails(tmp_path, what, mutate, match):
    r = case_report("schematic")
    mutate(r)
    with pytest.raises(CheckError, match=match):
        check.load_report(write_json(tmp_path / "results.json", r), "schematic", "typical")


def test_a_report_asked_for_as_another_netlist_fails():
    with pytest.raises(CheckError, match="expected extracted at typical"):
        check.load_report(CASES / "results_schematic_typical.json", "extracted", "typical")
    with pytest.raises(CheckError, match="expected schematic at slow"):
        check.load_report(CASES / "results_schematic_typical.json", "schematic", "slow")


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check.load_report(tmp_path / "results.json", "schematic", "typical")
    p = tmp_path / "cut.json"
    p.write_text((CASES / "results_schematic_typical.json").read_text()[:-200])
    with pytest.raises(CheckError, match="garbled report"):
        check.load_report(p, "schematic", "typical")
    p.write_bytes(b"\xff\xfe{" * 10)
    with pytest.raises(CheckError, match="garbled report"):
        check.load_report(p, "schematic", "typical")


# ---- agreement with ngspice's own measure

@pytest.mark.parametrize("name", ["schematic", "extracted"])
def test_the_real_reports_figures_agree_with_ngspices(name):
    r = case_report(name)
    assert set(check.AGREE) == set(check.BENCH_FIGURES)
    for k in check.AGREE:
        assert check.agrees(r["figures"][k], r["independent"][k], k), k


@pytest.mark.parametrize("name", ["schematic", "extracted"])
@pytest.mark.parametrize("k", list(check.AGREE))
def test_agreement_catches_a_factor_of_two(name, k):
    a = case_report(name)["figures"][k]
    for b in (2 * a, a / 2):
        assert not check.agrees(a, b, k) and not check.agrees(b, a, k), (k, a, b)


def swapped_figures():
    """(figure, right, wrong) for every figure of AGREE: the value its definition gives, and the
    value with min and max (or the sense) swapped, from the real reports' details and from
    synthetic waveforms."""
    out = []
    for name in ("schematic", "extracted"):
        r = case_report(name)
        f, d = r["figures"], r["detail"]
        # the verdict swapped: an eye that passes reported as a failed rate
        out.append(("data_rate", f["data_rate"], 0.0))
        # the horizontal eye with min and max of the crossing phases swapped: 1 + spread
        out.append(("eye_horizontal", f["eye_horizontal"], 2 - f["eye_horizontal"]))
        # the least device's worst pair instead of the greatest
        out.append(("overstress", f["overstress"], min(x["worst"] for x in d["overstress_table"])))
        # within the worst device, the least pair instead of the greatest
        wd = next(x for x in d["overstress_table"] if x["device"] == d["overstress_worst"]["device"])
        out.append(("overstress", f["overstress"], min(wd[p] for p in measure.PAIRS)))
        # the energy with the current's sense swapped
        out.append(("energy", f["energy"], -f["energy"]))
        # the DC level measured against the mean instead of the mid-level (sense of the ratio)
        mean = d["outputs"][d["worst"]["dc_level"]]["mean"]
        out.append(("dc_level", f["dc_level"], abs(mean - r["run"]["vth"]) / mean))
    # the vertical eye as the highest one minus the lowest zero, on a synthetic eye with 20 mV
    # of pattern-dependent level
    vs = np.array([2.40, 2.38, 2.39, 1.20, 1.22, 1.21])
    sent = np.array([1, 1, 1, 0, 0, 0])
    out.append(("eye_vertical", vs[sent == 1].min() - vs[sent == 0].max(),
                vs[sent == 1].max() - vs[sent == 0].min()))
    # the static current of the lesser state, states 1 uA apart at 13 uA
    per = {"vip_high": 13e-6, "vip_low": 12e-6}
    out.append(("static_current", max(per.values()), min(per.values())))
    return out


@pytest.mark.parametrize("k,right,wrong", swapped_figures(),
                         ids=[f"{x[0]}{i}" for i, x in enumerate(swapped_figures())])
def test_agreement_catches_a_swapped_min_max_or_sense(k, right, wrong):
    assert not check.agrees(right, wrong, k) and not check.agrees(wrong, right, k)


def test_every_agreed_figure_has_a_swapped_case():
    assert {x[0] for x in swapped_figures()} == set(check.AGREE)


@pytest.mark.parametrize("k", ["energy", "static_current"])
def test_relative_agreement_is_taken_on_the_greater_value_in_either_order(k):
    """Within rel x max(|a|, |b|): just inside passes in both orders, just outside fails in both."""
    _, rel = check.AGREE[k]
    a = 1.0
    b_in = a / (1 - rel) * (1 - 1e-9)          # |b - a| just under rel * b
    b_out = a / (1 - rel) * (1 + 1e-6)
    assert check.agrees(a, b_in, k) and check.agrees(b_in, a, k)
    assert not check.agrees(a, b_out, k) and not check.agrees(b_out, a, k)


# ---- a synthetic bench run: the real bench code, ngspice replaced

def write_raw(path, names, cols, plot="Transient Analysis", title="* synthetic bench"):
    """An ngspice binary raw file (real, one plot); the title in lower case, as ngspice writes it."""
    cols = [np.asarray(c, float) for c in cols]
    kind = ["time"] + ["current" if n.startswith("i(") else "voltage" for n in names[1:]]
    head = [f"Title: {title.lower()}", "Date: Thu Jan  1 00:00:00  2026", f"Plotname: {plot}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(cols[0])}", "Variables:"]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kind))]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode()
                     + np.column_stack(cols).astype("<f8").tobytes())


def nrz(t, bits, lo, hi, t0, ui, lat, tr, late=None):
    """bits[k] from t0 + k*ui + lat, linear ramps of tr centred there; `late` {k: dt} moves
    the edge into bit k by dt."""
    lv = [hi if b else lo for b in bits]
    tp, vp = [0.0], [lv[0]]
    for k in range(1, len(bits)):
        if lv[k] != lv[k - 1]:
            c = t0 + k * ui + lat + (late or {}).get(k, 0.0)
            tp += [c - tr / 2, c + tr / 2]
            vp += [lv[k - 1], lv[k]]
    tp.append(t[-1] + 1e-9)
    vp.append(lv[-1])
    return np.interp(t, tp, vp)


def fmt_meas(name, v):
    return f"{name:<20s} =  {v:.15e}"


class FakeSpice:
    """Stands in for nss.ngspice.run. Answers the bench's runs by their label: op_vip_high and
    op_vip_low (operating points: `print` lines and a one-point raw file with the given rail
    currents), prbs (a raw file of synthetic waveforms and ngspice-style `meas` results computed
    from them) and post (the sample values, mean and charges)."""

    def __init__(self, plan, root, states, lat=60e-12, dt=2e-12, squeeze=None, shift=None, late=None,
                 spike=None, iscale=1.0):
        """Knobs, each to put one figure where a test wants it: `squeeze` {output: x} moves that
        output's levels x inwards from each rail (eye height 1 Vdd - 2x, mean unchanged to first
        order); `shift` {output: dv} moves both its levels by dv (its mean); `late` {output: (k, dt)}
        delays its edge into bit k by dt (horizontal eye 1 - dt/UI); `spike` puts M6's drain-source
        pair at that voltage for one sample while vop is high (the overstress figure); `iscale`
        scales the rails' transient currents (the energy)."""
        self.plan, self.root, self.states = plan, Path(root), states
        sq, sh, lt = squeeze or {}, shift or {}, late or {}
        p = plan
        t = np.arange(0.0, p.stop + dt / 2, dt)
        seq, inv = p.seq, [1 - b for b in p.seq]
        vdd, vddh = p.v["vdd"], p.v["vddh"]
        a = dict(t0=p.t0, ui=p.ui)

        def out(o, bits):
            x, dv = sq.get(o, 0.0), sh.get(o, 0.0)
            k_dt = dict([lt[o]]) if o in lt else None
            return nrz(t, bits, vdd + x + dv, vddh - x + dv, lat=lat, tr=20e-12, late=k_dt, **a)
        w = {"v(din)": nrz(t, seq, 0, vdd, lat=0.0, tr=p.edge, **a),
             "v(dinb)": nrz(t, inv, 0, vdd, lat=0.0, tr=p.edge, **a),
             "v(vip)": nrz(t, seq, 0, vdd, lat=25e-12, tr=20e-12, **a),
             "v(vim)": nrz(t, inv, 0, vdd, lat=25e-12, tr=20e-12, **a),
             "v(vop)": out("vop", seq), "v(vom)": out("vom", inv),
             "v(vdd)": np.full_like(t, vdd), "v(vddh)": np.full_like(t, vddh),
             "v(outp)": nrz(t, seq, 0, vddh, lat=lat + 30e-12, tr=20e-12, **a),
             "v(outm)": nrz(t, inv, 0, vddh, lat=lat + 30e-12, tr=20e-12, **a),
             # n1 moves vom through C1 and n2 moves vop: a late edge is late on its side's nodes too
             "v(xdut.n1)": nrz(t, inv, 0, vdd, lat=lat, tr=20e-12, late=dict([lt["vom"]]) if "vom" in lt else None, **a),
             "v(xdut.n2)": nrz(t, seq, 0, vdd, lat=lat, tr=20e-12, late=dict([lt["vop"]]) if "vop" in lt else None, **a)}
        w["v(xdut.n3)"] = w["v(xdut.n1)"] + 0.05
        w["v(xdut.n4)"] = w["v(xdut.n2)"] + 0.05
        if spike is not None:
            # a sample in the middle of the run where vop and n2 sit high: n4 there makes M6's
            # drain-source pair `spike` while every other pair of M4 and M6 stays near Vdd or less
            i = next(j for j in range(len(t) // 2, len(t))
                     if w["v(vop)"][j] == vddh and w["v(xdut.n2)"][j] == vdd)
            w["v(xdut.n4)"][i] = vddh - spike
        edges = [p.t0 + k * p.ui for k in range(1, len(seq)) if seq[k] != seq[k - 1]]
        pulse = sum(np.exp(-0.5 * ((t - te - lat) / 5e-12) ** 2) for te in edges)
        # ngspice's source current flows into its + terminal: a rail that feeds the block is negative
        w["i(vdd)"] = -(10e-6 + 0.4e-3 * pulse) * iscale
        w["i(vddh)"] = -(3e-6 + 0.2e-3 * pulse) * iscale
        self.t, self.w = t, w

    def wave(self, net):
        vec = self.plan.vec(net)
        return np.zeros_like(self.t) if vec is None else self.w[vec]

    def __call__(self, deck, label, raw=True, files=None):
        """As ngspice.run: the deck, the raw file and the log (ngspice.log) in the run's folder."""
        run = self.answer(deck, label)
        # ngspice's log opens with the deck's title, in lower case
        log = f"Circuit: {deck.splitlines()[0].lower()}\n" + run.log
        (run.folder / "ngspice.log").write_text(log)
        return ngspice.Run(run.folder, log)

    def answer(self, deck, label):
        folder = self.root / label
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.cir").write_text(deck)
        title = deck.splitlines()[0]
        kind = label.rsplit("/", 1)[1]
        if kind.startswith("op_"):
            high = kind == "op_vip_high"
            ivdd, ivddh = self.states[kind[3:]]
            p = self.plan
            vals = {"i(vdd)": -ivdd, "i(vddh)": -ivddh, "v(vop)": p.v["vddh"] if high else p.v["vdd"],
                    "v(vom)": p.v["vdd"] if high else p.v["vddh"], "v(vip)": p.v["vdd"] * high,
                    "v(vim)": p.v["vdd"] * (not high)}
            write_raw(folder / "out.raw", list(vals), [[v] for v in vals.values()], "Operating Point", title)
            return ngspice.Run(folder, "\n".join(f"{k} = {v:.9e}" for k, v in vals.items()) + "\n")
        if kind == "prbs":
            names = ["time"] + self.plan.saved()
            write_raw(folder / "out.raw", names, [self.t] + [self.w[n] for n in names[1:]], title=title)
            return ngspice.Run(folder, self.prbs_log(deck))
        if kind == "post":
            return ngspice.Run(folder, self.post_log(deck))
        raise AssertionError(f"unexpected run {label}")

    def prbs_log(self, deck):
        p, t = self.plan, self.t
        out = []
        for ln in bench.prbs_meas(p):
            m = re.match(r"meas tran (c(\w+?)(rise|fall)(\d+)) when v\((\w+)\)=\S+ \w+=\d+ td=(\S+)", ln)
            if m:
                assert m.group(2) == m.group(5)
                tc, d = measure.crossings(t, self.w[f"v({m.group(5)})"], p.vth)
                sel = tc[(tc >= float(m.group(6))) & (d == (1 if m.group(3) == "rise" else -1))]
                k = int(m.group(4))
                out.append(fmt_meas(m.group(1), sel[k - 1]) if k <= len(sel) else f"{ln} failed!")
        for j, (a, b) in enumerate(p.pairs()):
            diff = self.wave(a) - self.wave(b)
            out += [fmt_meas(f"osmax{j}", diff.max()), fmt_meas(f"osmin{j}", diff.min())]
        return "\n".join(out) + "\n"

    def post_log(self, deck):
        t = self.t
        out = []
        for name, o, at in re.findall(r"meas tran (s\w+) find v\((\w+)\) at=(\S+)", deck):
            out.append(fmt_meas(name, float(np.interp(float(at), t, self.w[f"v({o})"]))))
        for name, o, a, b in re.findall(r"meas tran (avg\w+) avg v\((\w+)\) from=(\S+) to=(\S+)", deck):
            a, b = float(a), float(b)
            out.append(fmt_meas(name, measure.window_integral(t, self.w[f"v({o})"], a, b) / (b - a)))
        a, b = map(float, re.search(r"qvdd integ i\(vdd\) from=(\S+) to=(\S+)", deck).groups())
        out.append(fmt_meas("qvdd", measure.window_integral(t, self.w["i(vdd)"], a, b)))
        out.append(fmt_meas("qvddh", measure.window_integral(t, self.w["i(vddh)"], a, b)))
        return "\n".join(out) + "\n"


# the rail currents (A, delivered into the block) of the two operating points; the schematic run
# has the greater state first, the extracted run second, so the greatest state is taken in either order
STATES = {"schematic": {"vip_high": (9e-6, 4e-6), "vip_low": (7e-6, 3e-6)},
          "extracted": {"vip_high": (7e-6, 3e-6), "vip_low": (-9e-6, 4.5e-6)}}
STATIC_WANT = {"schematic": ("vip_high", 13e-6), "extracted": ("vip_low", 13.5e-6)}


def make_gds(path, w=40.0, h=38.0):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ls_b")
    top.shapes(ly.layer(189, 0)).insert(db.DBox(0, 0, w, h))
    top.shapes(ly.layer(8, 0)).insert(db.DBox(1, 1, 5, 5))
    ly.write(str(path))
    return path


def fake_extraction(path, gds, body=None, cdl_text=None):
    """An 'extracted' netlist as verification/pex.py heads it: the source lines naming `gds` and
    the kpex CDL (by default the one that renders now), then `body` (by default the schematic)."""
    import hashlib
    from verification import pex
    cdl = hashlib.sha256((cdl_text or netlist.render("pex")).encode()).hexdigest()
    head = [pex.SOURCE_GDS.format(pex.sha256(gds), gds), pex.SOURCE_CDL.format(cdl, "ls_b_pex.cdl")]
    path.write_text("\n".join(head) + "\n" + (body or netlist.render("spice")))
    return path


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    """({netlist: (results.json, out.raw, result)}, GDS, extraction) from nss.bench.run_bench on
    synthetic waveforms: a GDS with a 40 x 38 um prBoundary, and a stand-in extraction of it (the
    schematic under pex.py's source lines) that the 'extracted' run runs."""
    root = tmp_path_factory.mktemp("synthetic")
    gds = make_gds(root / "ls_b.gds")
    extraction = fake_extraction(root / "ls_b_extracted.spice", gds)
    runs = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(bench, "plot_eye", lambda *a, **k: None)
        mp.setattr(ngspice, "SIM", root / "sim")
        for name in ("schematic", "extracted"):
            text = netlist.render("spice") if name == "schematic" else extraction.read_text()
            devs = netlist.devices(text)
            plan = bench.Plan(SPEC, "typical", text, devs)
            mp.setattr(ngspice, "run", FakeSpice(plan, root / "sim", STATES[name]))
            out = root / "bench" / name / "typical"
            res = bench.run_bench(text, devs, "typical", name, out)
            runs[name] = (out / "results.json", root / "sim" / "bench" / name / "typical" / "prbs" / "out.raw", res)
    return runs, gds, extraction


BUILD = check.ROOT / "build"


def real_inputs():
    """The build's own bench reports, raw files and layout, if all are there."""
    rep = {n: BUILD / "bench" / n / "typical" / "results.json" for n in ("schematic", "extracted")}
    raw = {n: BUILD / "sim" / "bench" / n / "typical" / "prbs" / "out.raw" for n in rep}
    gds = BUILD / "layout" / "ls_b.gds"
    if all(p.is_file() for p in [*rep.values(), *raw.values(), gds, check.EXTRACTION]):
        return rep, raw, gds, check.EXTRACTION
    return None


def copy_run(src_rep, src_raw, dst):
    """A copy of a bench run (its report and its run folder: the operating points, the PRBS run
    and the post pass) in `dst`; the copied report names the copied folders, as the bench would
    have written them there. Returns (report, PRBS raw file) of the copy."""
    run = Path(src_raw).parent.parent
    shutil.copytree(run, dst / "run")
    rep = json.loads(Path(src_rep).read_text())
    rep["run"]["folders"] = [str(dst / "run" / Path(f).name) for f in rep["run"]["folders"]]
    return write_json(dst / "results.json", rep), dst / "run" / "prbs" / "out.raw"


def synthetic_unmet(path):
    return write_yaml(path, {"rows": [], "not_built": [{"item": "Monte Carlo (synthetic)", "rows": ["dcd"]}]})


@pytest.fixture(params=["found", "synthetic"])
def inputs(request, synthetic, tmp_path, monkeypatch):
    """Copies in tmp_path of two reports, their raw files, a layout and an unmet list: 'found' is
    the build's real bench run where it is complete (else the synthetic one), 'synthetic' always
    the synthetic one. The check's own outputs go to tmp_path too."""
    monkeypatch.setattr(check, "OUT", tmp_path / "check")
    real = real_inputs() if request.param == "found" else None
    reports, raws = {}, {}
    for name in ("schematic", "extracted"):
        src_rep, src_raw = (real[0][name], real[1][name]) if real else synthetic[0][name][:2]
        reports[name], raws[name] = copy_run(src_rep, src_raw, tmp_path / name)
    gds = tmp_path / "ls_b.gds"
    shutil.copyfile(real[2] if real else synthetic[1], gds)
    extraction = tmp_path / "ls_b_extracted.spice"
    shutil.copyfile(real[3] if real else synthetic[2], extraction)
    if real:        # kpex's own output beside the extraction: the check finishes it again
        shutil.copytree(real[3].parent / "kpex", tmp_path / "kpex")
    else:           # the stand-in extraction is no kpex output: that binding is tested on the real one
        monkeypatch.setattr(check, "kpex_problems", lambda *a: [])
    unmet = tmp_path / "unmet.yaml"
    if real:
        shutil.copyfile(check.UNMET, unmet)
    else:
        synthetic_unmet(unmet)
    return dict(reports=reports, raws=raws, gds=gds, unmet=unmet, extraction=extraction, real=bool(real))


def run_check(i):
    return check.run({k: str(v) for k, v in i["reports"].items()}, {k: str(v) for k, v in i["raws"].items()},
                     i["gds"], i["unmet"], i["extraction"])


def test_the_synthetic_bench_run_is_complete_and_passes(synthetic):
    runs = synthetic[0]
    for name, (rep, raw, res) in runs.items():
        r = check.load_report(rep, name, "typical")
        assert r == json.loads(json.dumps(res))
        assert res["detail"]["bit_errors"] == 0 and res["figures"]["data_rate"] == SPEC.rate
        for k in check.BENCH_FIGURES:
            assert check.agrees(res["figures"][k], res["independent"][k], k), (name, k)
        assert 1.15 < res["figures"]["overstress"] < 1.25


@pytest.mark.parametrize("name", ["schematic", "extracted"])
def test_the_bench_takes_the_greater_static_state_in_either_order(synthetic, name):
    """Both the Python figure and ngspice's own (the `print` of each operating point) are the
    greater of the two states' sums, whichever state is the greater."""
    res = synthetic[0][name][2]
    state, value = STATIC_WANT[name]
    assert res["detail"]["static_state"] == state
    assert res["figures"]["static_current"] == pytest.approx(value, rel=1e-9)
    assert res["independent"]["static_current"] == pytest.approx(value, rel=1e-9)


def test_the_check_passes_on_the_bench_run(inputs, capsys):
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "spec check: pass" in out and "FAIL" not in out
    for rid in SPEC.rows:
        assert re.search(rf"(?m)^{rid}\s.*   brief: {re.escape(SPEC.rows[rid].brief)}$", out), rid
    assert "Unmet list (" in out and out.rstrip().splitlines()[-1].startswith("spec check: pass")
    written = json.loads((check.OUT / "spec_check.json").read_text())
    assert written["failures"] == [] and len(written["rows"]) == len(SPEC.rows) * len(SPEC.checks)


def synthetic_schematic(tmp_path, states=None, **knobs):
    """A synthetic schematic bench run in tmp_path with FakeSpice's knobs: (report, raw, result)."""
    text = netlist.render("spice")
    devs = netlist.devices(text)
    plan = bench.Plan(SPEC, "typical", text, devs)
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(bench, "plot_eye", lambda *a, **k: None)
        mp.setattr(ngspice, "SIM", tmp_path / "sim")
        mp.setattr(ngspice, "run", FakeSpice(plan, tmp_path / "sim", states or STATES["schematic"], **knobs))
        res = bench.run_bench(text, devs, "typical", "schematic", tmp_path / "bench")
    return tmp_path / "bench" / "results.json", tmp_path / "sim" / "bench" / "schematic" / "typical" / "prbs" / "out.raw", res


def check_schematic(synthetic, tmp_path, rep, raw):
    """The check of a schematic run beside the synthetic extracted one: (exit code, output). The
    stand-in extraction is no kpex output: that binding is tested on the real one."""
    rep_x, raw_x, _ = synthetic[0]["extracted"]
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(check, "kpex_problems", lambda *a: [])
        return _check_schematic(synthetic, tmp_path, rep, raw, rep_x, raw_x)


def _check_schematic(synthetic, tmp_path, rep, raw, rep_x, raw_x):
    return check.run({"schematic": str(rep), "extracted": str(rep_x)},
                     {"schematic": str(raw), "extracted": str(raw_x)}, synthetic[1],
                     synthetic_unmet(tmp_path / "unmet.yaml"), synthetic[2])


def edge_into(out, skip=10):
    """A bit k inside the judged ones where the bits that `out` carries have an edge."""
    bits = COND.bits(out)
    return next(k for k in range(COND.first + skip, len(bits)) if bits[k] != bits[k - 1])


def knobs_for(tmp_path, rid, out, past):
    """FakeSpice knobs that put row `rid` (on output `out` where it is a per-output row) just past
    its limit (past=True) or just inside it, by 1e-4 of the limit."""
    row = SPEC.rows[rid]
    e = 1e-4 * (1 if past else -1) * (1 if row.kind == "max" else -1)
    target = row.limit * (1 + e)
    if rid == "eye_vertical":
        return dict(squeeze={out: (SPEC.vdd - target) / 2})
    if rid == "eye_horizontal":
        return dict(late={out: (edge_into(out), (1 - target) * COND.ui)})
    if rid == "overstress":
        return dict(spike=target)
    if rid == "static_current":
        return dict(states={"vip_high": (target - 5e-6, 5e-6), "vip_low": (9e-6, 1e-6)})
    if rid == "energy":
        base = synthetic_schematic(tmp_path / "base")[2]["figures"]["energy"]
        return dict(iscale=target / base)
    if rid == "dc_level":
        # the mean moves the crossings (and so the window) a little: three secant steps
        shift = 0.0
        for i in range(3):
            d = synthetic_schematic(tmp_path / f"step{i}", shift={out: shift})[2]["detail"]["outputs"][out]
            shift += COND.vth * (1 + target) - d["mean"]
        return dict(shift={out: shift})
    raise AssertionError(rid)


E2E = [(rid, o) for rid in ("eye_vertical", "eye_horizontal", "dc_level") for o in SPEC.outputs] + \
      [(rid, None) for rid in ("overstress", "static_current", "energy")]


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("rid,out", E2E, ids=[f"{r}-{o or 'block'}" for r, o in E2E])
def test_a_run_just_past_a_limit_fails_the_check(synthetic, tmp_path, capsys, rid, out, past):
    """The whole path (bench, report, re-measure from the raw files, check) on a synthetic run
    whose one figure (on one output, the other output wide inside) sits 1e-4 of the limit past it,
    or inside it: past, the check fails naming the row (and the output); inside, it passes."""
    knobs = knobs_for(tmp_path, rid, out, past)
    rep, raw, res = synthetic_schematic(tmp_path / "run", **knobs)
    got = res["detail"]["outputs"][out][{"eye_vertical": "height", "eye_horizontal": "width",
                                         "dc_level": "dc_level"}[rid]] if out else res["figures"][rid]
    assert SPEC.rows[rid].passes(got) != past and abs(SPEC.rows[rid].margin(got)) < 3e-4 * SPEC.rows[rid].limit, got
    if out:
        assert res["figures"][rid] == got and res["detail"]["worst"][rid] == out
    rc, text = check_schematic(synthetic, tmp_path, rep, raw), capsys.readouterr().out
    if past:
        assert rc == 1 and f"FAIL: {rid} (schematic, typical): FAIL, value {check.fmt(rid, got)}" in text, text
        if out:
            assert f"value {check.fmt(rid, got)} at {out}," in text
    else:
        assert rc == 0, text


MOVES = {"eye_vertical": lambda v: v + 1e-3, "eye_horizontal": lambda v: v + 1e-3,
         "energy": lambda v: v * 1.004, "dc_level": lambda v: v + 1e-4,
         "overstress": lambda v: v - 1e-3, "static_current": lambda v: v * 0.996}


@pytest.mark.parametrize("k", list(MOVES))
def test_a_report_that_is_not_its_raw_files_fails(inputs, capsys, k):
    """A figure moved by less than the agreement with ngspice allows (energy and static current:
    0.4 %, within the 0.5 % agreement), and inside its limit: only re-measuring the raw files
    catches it (overstress from the PRBS run, static current from the operating points)."""
    name = "extracted"
    rep = json.loads(inputs["reports"][name].read_text())
    rep["figures"][k] = MOVES[k](rep["figures"][k])
    assert check.agrees(rep["figures"][k], rep["independent"][k], k)
    assert SPEC.rows[k].passes(rep["figures"][k])
    write_json(inputs["reports"][name], rep)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and f"FAIL: {name}: {k} in the report" in out and "Unmet list (" in out


def _set_run(key, value):
    return lambda rep, i: rep["run"].__setitem__(key, value)


def _scale_run(key, f):
    return lambda rep, i: rep["run"].__setitem__(key, rep["run"][key] * f)


def _folders_of_other_run(rep, i):
    rep["run"]["folders"] = [f.replace("/run/", "/other/") for f in rep["run"]["folders"]]


def _output_figure(o, k, dv):
    return lambda rep, i: rep["detail"]["outputs"][o].__setitem__(k, rep["detail"]["outputs"][o][k] + dv)


# report edits the figures alone would not show: each must fail, the message naming what
BINDINGS = [
    ("commit", _set_run("commit", "0123456789ab"), r"the report's commit 0123456789ab is not the commit of its run"),
    ("folders", _folders_of_other_run, r"the report names the run folders"),
    ("mid-level", _set_run("vth", 1.7541), r"run\.vth = 1\.7541 is not the specification's 1\.8"),
    ("unit interval", _scale_run("ui", 2), r"run\.ui = 2e-10 is not the specification's 1e-10"),
    ("t0", _scale_run("t0", 1.5), r"run\.t0 .* is not the specification's"),
    ("bits", _set_run("bits", 63), r"run\.bits = 63 is not the specification's 127"),
    ("lead bits", _set_run("lead_bits", 4), r"run\.lead_bits = 4 is not"),
    ("tail bits", _set_run("tail_bits", 9), r"run\.tail_bits = 9 is not"),
    ("command", _set_run("command", "ngspice -b other.cir"), r"run\.command = 'ngspice -b other\.cir' is not the bench's"),
    ("seed", _set_run("seed", 7), r"run\.seed = 7 is not the bench's 1"),
    ("step", _scale_run("max_step", 5), r"run\.max_step = 5e-12 is not the specification's 1e-12"),
    ("stop", _scale_run("stop", 0.9), r"run\.stop = .* is not the specification's"),
    ("vom height", _output_figure("vom", "height", 1e-3), r"vom height in the report"),
    ("vop width", _output_figure("vop", "width", -1e-3), r"vop width in the report"),
    ("vom level", _output_figure("vom", "dc_level", 1e-4), r"vom dc_level in the report"),
    ("vop errors", _output_figure("vop", "errors", 1), r"vop has 0 bit error\(s\) in its raw file; the report says 1"),
]


@pytest.mark.parametrize("what,mutate,match", BINDINGS, ids=[b[0] for b in BINDINGS])
def test_a_report_not_bound_to_its_run_and_the_spec_fails(inputs, capsys, what, mutate, match):
    name = "schematic"
    rep = json.loads(inputs["reports"][name].read_text())
    mutate(rep, inputs)
    write_json(inputs["reports"][name], rep)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and re.search(rf"FAIL: {name}: .*{match}", out), out


def _deck_line(old, new):
    def f(run):
        d = run / "prbs" / "deck.cir"
        text = d.read_text()
        assert re.search(old, text, re.M), old
        d.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return f


def _raw_vector(vec, fn):
    def f(run):
        r = ngspice.Raw(run / "prbs" / "out.raw")
        write_raw(run / "prbs" / "out.raw", r.names, [fn(r[n]) if n == vec else r[n] for n in r.names],
                  title=r.title)
    return f


def _retitle(part, title):
    def f(run):
        r = ngspice.Raw(run / part / "out.raw")
        write_raw(run / part / "out.raw", r.names, [r[n] for n in r.names], r.plot, title=title)
    return f


# damages of the run folder that the report alone would not show: each must fail by name
RUN_DAMAGES = [
    ("corner section", _deck_line(r"^\.lib cornerMOSlv\.lib mos_tt", ".lib cornerMOSlv.lib mos_ss"),
     "the deck's cornerMOSlv section is \\['mos_ss'\\]"),
    ("temperature", _deck_line(r"^\.temp .*$", ".temp 85"), "the deck's temperature is \\['85'\\]"),
    ("transient step", _deck_line(r"^tran (\S+)", "tran 5e-12"), r"the deck's transient \(tran 5e-12"),
    ("seed", _deck_line(r"^setseed 1$", "setseed 2"), r"setseed \['2'\]\) is not the specification's"),
    ("vdd", _raw_vector("v(vdd)", lambda v: v * 0.95), r"v\(vdd\) in the raw file departs"),
    ("vddh", _raw_vector("v(vddh)", lambda v: v + 0.01), r"v\(vddh\) in the raw file departs"),
    ("input late", _raw_vector("v(din)", lambda v: np.roll(v, 1)), r"input v\(din\) is not the specification's pattern"),
    ("op commit", _retitle("op_vip_low", "* ls_b bench: dc operating point (commit 0123456789ab)"),
     r"is not the commit of its run \(0123456789ab, in .*op_vip_low"),
]


@pytest.mark.parametrize("what,damage,match", RUN_DAMAGES, ids=[d[0] for d in RUN_DAMAGES])
def test_a_run_folder_that_is_not_the_specifications_fails(inputs, capsys, what, damage, match):
    name = "extracted"
    damage(inputs["raws"][name].parent.parent)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and re.search(rf"FAIL: {name}: .*{match}", out), out


def test_a_schematic_run_of_another_dut_fails(inputs, capsys):
    """A schematic report whose deck ran another DUT (an older sizing, a case's netlist)."""
    _deck_line(r"^XI1N (.*) w=(\S+)u", lambda m: m.group(0).replace(f"w={m.group(2)}u", "w=1u"))(
        inputs["raws"]["schematic"].parent.parent)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and "FAIL: schematic: the DUT that its deck ran is not the schematic" in out, out


def _at(rep, dotted):
    """The mapping holding the last key of a dotted path, and that key."""
    *head, last = dotted.split(".")
    for k in head:
        rep = rep[k]
    return rep, last


def _nudge(dotted, f):
    def m(rep):
        d, k = _at(rep, dotted)
        d[k] = f(d[k])
    return m


def _other_output(dotted):
    def m(rep):
        d, k = _at(rep, dotted)
        d[k] = next(o for o in SPEC.outputs if o != d[k])
    return m


def _remove(dotted):
    def m(rep):
        d, k = _at(rep, dotted)
        d.pop(k)
    return m


# edits of fields that no figure or condition check names: ngspice's own measures moved inside the
# agreement allowed (so that only re-reading the logs shows them), the named worst output, details;
# each must fail, naming the field
FIELD_EDITS = [
    ("independent.eye_vertical", _nudge("independent.eye_vertical", lambda v: v + 1e-4)),
    ("independent.energy", _nudge("independent.energy", lambda v: v * 1.001)),
    ("independent.static_current", _nudge("independent.static_current", lambda v: v * 1.001)),
    ("independent.overstress", _nudge("independent.overstress", lambda v: v - 1e-4)),
    ("detail.independent_outputs.vom.height", _nudge("detail.independent_outputs.vom.height", lambda v: v + 1e-4)),
    ("detail.worst.eye_vertical", _other_output("detail.worst.eye_vertical")),
    ("detail.worst.dc_level", _other_output("detail.worst.dc_level")),
    ("detail.overstress_worst.pair", _nudge("detail.overstress_worst.pair", lambda v: v + "x")),
    ("detail.static_levels.vip_high.vop", _nudge("detail.static_levels.vip_high.vop", lambda v: v + 1e-3)),
    ("detail.outputs.vom.latency", _nudge("detail.outputs.vom.latency", lambda v: v + 1e-13)),
    ("detail.dcd_vip", _remove("detail.dcd_vip")),
    ("run.netlist_note", lambda rep: rep["run"].__setitem__("netlist_note", "added")),
]


@pytest.mark.parametrize("path,mutate", FIELD_EDITS, ids=[e[0] for e in FIELD_EDITS])
def test_a_report_edited_in_any_field_fails_naming_it(inputs, capsys, path, mutate):
    name = "schematic"
    rep = json.loads(inputs["reports"][name].read_text())
    mutate(rep)
    write_json(inputs["reports"][name], rep)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and f"FAIL: {name}: {path} in the report" in out, out


def _set(dotted, value):
    def m(rep):
        d, k = _at(rep, dotted)
        d[k] = value
    return m


# edits that a loose comparison (case-folded, int() of a count, the known keys alone) would let by
LOOSE_EDITS = [
    ("commit in upper case", lambda rep: rep["run"].__setitem__("commit", rep["run"]["commit"].upper()),
     r"the report's commit .* is not the commit of its run"),
    ("errors as a string", _set("detail.outputs.vop.errors", "0"), r"detail\.outputs\.vop\.errors in the report \('0'\)"),
    ("errors as a fraction", _set("detail.outputs.vom.errors", 0.9), r"vom has 0 bit error\(s\)|detail\.outputs\.vom\.errors"),
    ("a figure more", _set("figures.area", 1e-9), r"figures\.area in the report"),
]


@pytest.mark.parametrize("what,mutate,match", LOOSE_EDITS, ids=[e[0] for e in LOOSE_EDITS])
def test_a_report_edit_that_a_loose_comparison_would_miss_fails(inputs, capsys, what, mutate, match):
    rep = json.loads(inputs["reports"]["schematic"].read_text())
    if what == "commit in upper case" and rep["run"]["commit"] == rep["run"]["commit"].upper():
        rep["run"]["commit"] = rep["run"]["commit"] + "x"      # a commit with no letters: still another string
    else:
        mutate(rep)
    write_json(inputs["reports"]["schematic"], rep)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and re.search(rf"FAIL: schematic: .*{match}", out), out


def test_folders_named_relative_to_the_repository_that_made_the_run_pass(inputs, capsys):
    """A run made in another clone names its folders relative to that clone: the folders read end
    with those names."""
    rep = json.loads(inputs["reports"]["schematic"].read_text())
    rep["run"]["folders"] = [str(Path("schematic") / "run" / Path(f).name) for f in rep["run"]["folders"]]
    write_json(inputs["reports"]["schematic"], rep)
    rc = run_check(inputs)
    assert rc == 0, capsys.readouterr().out


@pytest.mark.parametrize("bad", [["other/run/{}"], ["../schematic/run/{}"], ["{}"]], ids=["other", "dotdot", "short"])
def test_folders_that_are_not_the_ones_read_fail(inputs, capsys, bad):
    rep = json.loads(inputs["reports"]["schematic"].read_text())
    parts = [Path(f).name for f in rep["run"]["folders"]]
    rep["run"]["folders"] = [bad[0].format(x) for x in parts][:-1] if bad[0] == "{}" else [bad[0].format(x) for x in parts]
    write_json(inputs["reports"]["schematic"], rep)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and "FAIL: schematic: the report names the run folders" in out, out


@pytest.mark.parametrize("rel,what", [("prbs/deck.cir", "is not text"), ("op_vip_high/ngspice.log", "not text"),
                                      ("post/ngspice.log", "not text")])
def test_a_run_file_that_is_not_text_stops_the_check(inputs, rel, what):
    f = inputs["raws"]["schematic"].parent.parent / rel
    f.write_bytes(f.read_bytes() + b"\xff\xfe")
    with pytest.raises(CheckError, match=what):
        run_check(inputs)


def test_an_extraction_that_is_not_text_stops_the_check(inputs):
    shutil.copyfile(inputs["gds"], inputs["extraction"])
    with pytest.raises(CheckError, match="the extraction is not text"):
        run_check(inputs)


def test_differences_finds_each_kind():
    a = {"x": 1.0, "y": [1, 2], "z": {"w": "a"}, "n": float("nan"), "b": True}
    assert check.differences(a, json.loads(json.dumps(a))) == []
    assert [d[0] for d in check.differences(a, a | {"x": 1.0 + 1e-9})] == ["x"]
    assert [d[0] for d in check.differences(a | {"x": 1.0 + 1e-9}, a)] == ["x"]
    assert [d[0] for d in check.differences(a, a | {"y": [1, 3]})] == ["y[1]"]
    assert [d[0] for d in check.differences(a, a | {"y": [1]})] == ["y"]
    assert [d[0] for d in check.differences(a, a | {"z": {}})] == ["z.w"]
    assert [d[0] for d in check.differences(a | {"q": 0}, a)] == ["q"]
    assert [d[0] for d in check.differences(a, a | {"b": 1})] == ["b"]
    assert [d[0] for d in check.differences(a, a | {"n": 0.0})] == ["n"]


def _dut_rewrite(inputs, fn):
    """Apply `fn` to the extraction file and to the DUT in the extracted run's PRBS deck alike."""
    ext = inputs["extraction"]
    old = ext.read_text()
    ext.write_text(fn(old))
    deck = inputs["raws"]["extracted"].parent / "deck.cir"
    d = deck.read_text()
    assert old.strip() in d
    deck.write_text(d.replace(old.strip(), fn(old).strip()))


def test_an_extracted_run_of_another_netlist_than_the_extraction_fails(inputs, capsys):
    """The extraction made again (here: a line more) after the extracted run: the run is stale."""
    ext = inputs["extraction"]
    ext.write_text(ext.read_text() + "* extracted again\n")
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and "FAIL: extracted: the DUT that its deck ran is not the extraction" in out, out


def test_an_extraction_of_another_layout_fails(inputs, capsys):
    """The extraction names a GDS that is not the layout whose area the check judges."""
    make_gds(inputs["gds"], 41.0, 38.0)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and re.search(r"FAIL: extracted: the extraction .* is of GDS sha256 \w+\.\.\., not of the layout", out), out


def test_an_extraction_matched_to_another_netlist_fails(inputs, capsys):
    _dut_rewrite(inputs, lambda t: re.sub(r"(CDL of sha256 )[0-9a-f]{64}", lambda m: m.group(1) + "0" * 64, t))
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and re.search(r"FAIL: extracted: the extraction .* is of CDL sha256 000000000000\.\.\., "
                                 r"not of the kpex CDL that nss/netlist\.py renders now", out), out


def test_an_extraction_without_its_source_lines_fails(inputs, capsys):
    _dut_rewrite(inputs, lambda t: re.sub(r"(?m)^\* (extracted by verification/pex\.py|kpex LVS matched).*\n", "", t))
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and "is not bound to its GDS (no source line)" in out and \
        "is not bound to its CDL (no source line)" in out, out


def test_the_schematic_run_given_as_the_extracted_one_fails(inputs, capsys):
    """The schematic's report relabelled 'extracted', with its own raw files, in the extracted column."""
    rep = json.loads(inputs["reports"]["schematic"].read_text())
    rep["run"]["netlist"] = "extracted"
    write_json(inputs["reports"]["extracted"], rep)
    inputs["raws"]["extracted"] = inputs["raws"]["schematic"]
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and "FAIL: extracted: the DUT that its deck ran is not the extraction" in out, out


def test_a_missing_extraction_stops_the_check(inputs):
    inputs["extraction"].unlink()
    with pytest.raises(CheckError, match="the extraction is missing"):
        run_check(inputs)


@pytest.mark.parametrize("part", ["prbs", "post", "op_vip_high", "op_vip_low"])
def test_a_run_without_its_ngspice_log_stops_the_check(inputs, part):
    """ngspice's own measures are read from the logs: without one, there is no second measure."""
    (inputs["raws"]["schematic"].parent.parent / part / "ngspice.log").unlink()
    with pytest.raises(CheckError, match="the log of the run is missing"):
        run_check(inputs)


def test_a_post_pass_at_other_sample_times_stops_the_check(inputs):
    d = inputs["raws"]["schematic"].parent.parent / "post" / "deck.cir"
    d.write_text(re.sub(r"(find v\(vop\) at=)(\S+)", lambda m: m.group(1) + f"{float(m.group(2)) + 1e-12:.12e}",
                        d.read_text(), count=1))
    with pytest.raises(CheckError, match="not the post pass of this transient's eye"):
        run_check(inputs)


def _edit(rel, fn):
    """A damage of one file of the schematic run's folder: its text through `fn`."""
    def f(run):
        path = run / rel
        text = path.read_text()
        new = fn(text)
        assert new != text, rel
        path.write_text(new)
    return f


def _log_title(part):
    return _edit(f"{part}/ngspice.log", lambda t: re.sub(r"(?m)^(Circuit: .*)\[deck [0-9a-f]+\]", r"\1[deck 0000000000000000]", t))


def _raw_title(part):
    def f(run):
        r = ngspice.Raw(run / part / "out.raw")
        write_raw(run / part / "out.raw", r.names, [r[n] for n in r.names], r.plot,
                  title=re.sub(r"\[deck [0-9a-f]+\]", "[deck 0000000000000000]", r.title))
    return f


# damages of the run's files that make them no longer one run of the bench under the specification:
# another deck in a part's folder, a raw file or log of another deck, a changed load or temperature
FILE_DAMAGES = [
    ("prbs raw of another deck", _raw_title("prbs"), r"the raw file of .*prbs was not made by its deck"),
    ("op raw of another deck", _raw_title("op_vip_low"), r"the raw file of .*op_vip_low was not made by its deck"),
    ("prbs log of another deck", _log_title("prbs"), r"the log of .*prbs was not made by its deck"),
    ("post log of another deck", _log_title("post"), r"the log of .*post was not made by its deck"),
    ("op deck at another vdd", _edit("op_vip_high/deck.cir", lambda t: re.sub(r"(?m)^VDD vdd 0 DC \S+", "VDD vdd 0 DC 1.0", t)),
     r"the deck .*op_vip_high/deck\.cir is not the bench's under the specification \(line \d+: 'VDD vdd 0 DC 1\.0'"),
    ("prbs deck with another load", _edit("prbs/deck.cir", lambda t: re.sub(r"(?m)^Cmod out 0 \S+", "Cmod out 0 5e-15", t)),
     r"the deck .*prbs/deck\.cir is not the bench's under the specification \(line \d+: 'Cmod out 0 5e-15'"),
    ("prbs deck at 125 degC", _edit("prbs/deck.cir", lambda t: t.replace("\n.temp 27\n", "\n.temp 27\n.TEMP 125\n")),
     r"the deck's temperature is \['27', '125'\]"),
    ("tran with a suffix", _edit("prbs/deck.cir", lambda t: re.sub(r"(?m)^tran \S+ (\S+) 0 \S+", r"tran 2p \1 0 2p", t)),
     r"the deck's transient \(tran 2p"),
]


@pytest.mark.parametrize("what,damage,match", FILE_DAMAGES, ids=[d[0] for d in FILE_DAMAGES])
def test_a_run_whose_files_are_not_one_bench_run_fails(inputs, capsys, what, damage, match):
    damage(inputs["raws"]["schematic"].parent.parent)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and re.search(rf"FAIL: schematic: .*{match}", out), out


@pytest.mark.parametrize("part", ["op_vip_high", "op_vip_low", "post"])
def test_a_run_without_a_deck_stops_the_check(inputs, part):
    (inputs["raws"]["schematic"].parent.parent / part / "deck.cir").unlink()
    with pytest.raises(CheckError, match=f"missing"):
        run_check(inputs)


def test_a_run_at_a_commit_the_repository_does_not_have_fails(tmp_path, synthetic, capsys, monkeypatch):
    """A whole run made consistently under a commit name that is no commit here (its decks, raw
    files and report agree with each other): the commit it names must be the repository's."""
    monkeypatch.setattr(bench, "commit", lambda: "0000000dec0y")
    rep, raw, _ = synthetic_schematic(tmp_path)
    monkeypatch.undo()
    rc, out = check_schematic(synthetic, tmp_path, rep, raw), capsys.readouterr().out
    assert rc == 1 and "FAIL: schematic: the commit 0000000dec0y that" in out and \
        "is not a commit of this repository" in out, out


@pytest.mark.parametrize("k,v", [("stop", "1.39e-08 s"), ("max_step", None), ("vth", True)])
def test_a_report_condition_that_is_not_a_number_stops_the_check(inputs, k, v):
    rep = json.loads(inputs["reports"]["schematic"].read_text())
    rep["run"][k] = v
    write_json(inputs["reports"]["schematic"], rep)
    with pytest.raises(CheckError, match=f"run.{k} is not a number"):
        run_check(inputs)


def test_a_report_without_a_condition_stops_the_check(inputs):
    rep = json.loads(inputs["reports"]["schematic"].read_text())
    del rep["run"]["max_step"]
    write_json(inputs["reports"]["schematic"], rep)
    with pytest.raises(CheckError, match="garbled report: missing or bad 'max_step'"):
        run_check(inputs)


def test_a_garbled_number_in_a_log_stops_the_check(inputs):
    """'1.19e+00#%garbled' is not read as 1.19: the measure has no value, and the check stops."""
    _edit("post/ngspice.log", lambda t: re.sub(r"(?m)^(svop0\s+=\s+\S+)$", r"\1#%garbled%!", t))(
        inputs["raws"]["schematic"].parent.parent)
    with pytest.raises(CheckError, match="no value and no failure for 'svop0'"):
        run_check(inputs)


def test_a_check_that_crashes_fails_and_still_prints_the_unmet_list(inputs, capsys, monkeypatch):
    def boom(*a, **k):
        raise ZeroDivisionError("planted in the test")
    monkeypatch.setattr(check, "remeasure", boom)
    rc = check.main(cli_args(inputs))
    cap = capsys.readouterr()
    assert rc == 1 and "error: the check crashed (ZeroDivisionError: planted in the test)" in cap.err
    assert "Unmet list (" in cap.out and "spec check: pass" not in cap.out


@pytest.mark.parametrize("part,what", [("prbs/deck.cir", "the deck of the PRBS run is missing"),
                                       ("op_vip_high/out.raw", "not found"), ("op_vip_low/out.raw", "not found")])
def test_a_missing_run_file_stops_the_check(inputs, part, what):
    (inputs["raws"]["schematic"].parent.parent / part).unlink()
    with pytest.raises(CheckError, match=what):
        run_check(inputs)


def test_a_raw_file_without_a_commit_stops_the_check(inputs):
    _retitle("prbs", "* ls_b bench: prbs7")(inputs["raws"]["schematic"].parent.parent)
    with pytest.raises(CheckError, match="its title names no commit"):
        run_check(inputs)


@pytest.mark.parametrize("k", ["overstress", "static_current"])
def test_a_figure_that_disagrees_with_ngspice_fails(inputs, capsys, k):
    name = "schematic"
    rep = json.loads(inputs["reports"][name].read_text())
    rep["independent"][k] *= 0.9
    write_json(inputs["reports"][name], rep)
    rc = run_check(inputs)
    out = capsys.readouterr().out
    assert rc == 1 and re.search(rf"FAIL: {name}: {k} .* disagrees with ngspice's own measure", out)


@pytest.mark.parametrize("name", ["schematic", "extracted"])
@pytest.mark.parametrize("how", ["removed", "garbled"])
def test_a_removed_or_garbled_raw_file_stops_the_check(inputs, name, how):
    raw = inputs["raws"][name]
    if how == "removed":
        raw.unlink()
    else:
        raw.write_bytes(raw.read_bytes()[:-1000])
    with pytest.raises(CheckError, match="not found" if how == "removed" else "garbled"):
        run_check(inputs)


def test_a_missing_layout_stops_the_check(inputs):
    inputs["gds"].unlink()
    with pytest.raises(CheckError, match="layout missing"):
        run_check(inputs)


def test_the_area_row_is_the_layouts_prboundary(tmp_path):
    assert check.area_of(make_gds(tmp_path / "a.gds", 50.0, 101.0)) == pytest.approx(5050e-12, rel=1e-9)
    import klayout.db as db
    ly = db.Layout()
    ly.create_cell("ls_b").shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(tmp_path / "b.gds"))
    with pytest.raises(CheckError, match="no prBoundary"):
        check.area_of(tmp_path / "b.gds")


def cli_args(i):
    args = []
    for n in ("schematic", "extracted"):
        args += ["--report", f"{n}={i['reports'][n]}", "--raw", f"{n}={i['raws'][n]}"]
    return args + ["--gds", str(i["gds"]), "--unmet", str(i["unmet"]), "--extraction", str(i["extraction"])]


def test_the_unmet_list_is_printed_even_when_the_check_cannot_run(inputs, capsys):
    """The check's own promise: 'The unmet list is printed last, always.' A check stopped by a
    missing raw file still fails (exit 1, 'error:') and still prints the list."""
    inputs["raws"]["extracted"].unlink()
    rc = check.main(cli_args(inputs))
    cap = capsys.readouterr()
    assert rc == 1 and cap.err.startswith("error:") and "not found" in cap.err
    assert "Unmet list (" in cap.out


def test_a_check_that_cannot_run_leaves_no_older_verdict_behind(inputs, capsys):
    """After a passing check, a check stopped by a garbled raw file must not leave the passing
    spec_check.json in place: `--unmet-only` would print that older list as the last check's."""
    assert check.main(cli_args(inputs)) == 0
    assert (check.OUT / "spec_check.json").is_file()
    raw = inputs["raws"]["schematic"]
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert check.main(cli_args(inputs)) == 1
    last = check.OUT / "spec_check.json"
    assert not last.is_file() or json.loads(last.read_text())["failures"], \
        "the passing verdict of the earlier check is still there"


# ---- re-measuring the raw file

def test_remeasure_gives_the_reports_figures(synthetic):
    """The report made again from the run's files is the bench's own, field for field."""
    for name, (rep, raw, res) in synthetic[0].items():
        again, per, ran = check.remeasure(raw, COND, name)
        assert check.differences(json.loads(json.dumps(res)), again) == [], name
        assert {check.run_folders(raw)[x] for x in check.RUN_PARTS} == \
            {(check.ROOT / f if not Path(f).is_absolute() else Path(f)).resolve() for f in res["run"]["folders"]}
        assert set(per) == set(SPEC.outputs)


def test_remeasure_fails_on_a_missing_or_garbled_raw_file(synthetic, tmp_path):
    rep, raw, res = synthetic[0]["schematic"]
    with pytest.raises(CheckError, match="not found"):
        check.remeasure(tmp_path / "none" / "prbs" / "out.raw", COND, "schematic")
    with pytest.raises(CheckError, match=r"is <run>/prbs/out\.raw"):
        check.remeasure(raw.parent / "other.raw", COND, "schematic")
    _, cut = copy_run(rep, raw, tmp_path / "cut")
    cut.write_bytes(cut.read_bytes()[:-8 * 17 * 3 - 5])
    with pytest.raises(CheckError, match="garbled"):
        check.remeasure(cut, COND, "schematic")
    _, head = copy_run(rep, raw, tmp_path / "head")
    head.write_bytes(head.read_bytes()[:4000])
    with pytest.raises(CheckError, match="garbled"):
        check.remeasure(head, COND, "schematic")


@pytest.mark.parametrize("vec", ["v(vop)", "v(vom)", "v(xdut.n3)"])
def test_remeasure_fails_on_a_raw_file_without_an_output_or_a_held_net(synthetic, tmp_path, vec):
    rep, raw, res = synthetic[0]["schematic"]
    _, p = copy_run(rep, raw, tmp_path)
    r = ngspice.Raw(p)
    names = [n for n in r.names if n != vec]
    write_raw(p, names, [r[n] for n in names], title=r.title)
    with pytest.raises(CheckError, match=re.escape(vec)):
        check.remeasure(p, COND, "schematic")


# ---- overstress: the worst over devices and pairs, against the 1.32 V row

def stress_devices():
    """Five held devices on their own nets, and one thick-oxide device (not held) in the middle
    at 3 V. Each held device but the offender has one pair at 1.30 V."""
    devs = []
    for i, model in enumerate(["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_lv_nmos",
                               "sg13_lv_pmos", "sg13_lv_nmos"]):
        devs.append(dict(name=f"D{i}", model=model, **{x: f"{x}{i}" for x in "dgsb"}))
    return devs


T = np.linspace(0.0, 1e-9, 201)


def stress_waves(devs, culprit, pair, value):
    """Every net at 0.6 V, with each other held device's d-s pair at 1.30 V from sample 50 on
    (its gate and bulk half way, so that d-s is its one worst pair),
    the hv device at 3 V, and the culprit's `pair` at `value` (signed) at sample 137 only; the
    culprit's other two nets sit half way then, so its other pairs stay near value/2."""
    w = {f"{x}{i}": np.full_like(T, 0.6) for i in range(len(devs)) for x in "dgsb"}
    for i, d in enumerate(devs):
        if d["name"] == culprit:
            continue
        if d["model"].startswith("sg13_hv"):
            w[f"g{i}"] = np.full_like(T, 3.6)
        else:
            late = np.arange(len(T)) >= 50
            w[f"d{i}"] = np.where(late, 1.9, 0.6)
            w[f"g{i}"] = w[f"b{i}"] = np.where(late, 1.25, 0.6)
    i = next(j for j, d in enumerate(devs) if d["name"] == culprit)
    a, b = pair
    others = [x for x in "dgsb" if x not in pair]
    w[f"{a}{i}"] = w[f"{a}{i}"].copy()
    w[f"{a}{i}"][137] = 0.6 + value
    for x in others:
        w[f"{x}{i}"] = w[f"{x}{i}"].copy()
        w[f"{x}{i}"][137] = 0.6 + value / 2
    return w


def held(devs):
    return [d for d in devs if d["model"].startswith("sg13_lv_")]


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("pair", list(measure.PAIRS))
@pytest.mark.parametrize("value,fails", [(1.3201, True), (1.3199, False)], ids=["past", "inside"])
def test_one_pair_of_one_device_decides_the_overstress_row(pair, where, sign, value, fails):
    devs = stress_devices()
    culprit = held(devs)[0 if where == "first" else -1]["name"]
    w = stress_waves(devs, culprit, pair, sign * value)
    pairs = tuple(SPEC.raw["overstress"]["pairs"])
    assert set(pairs) == set(measure.PAIRS)
    for ps in (pairs, pairs[::-1]):                    # the pairs in both orders
        r = measure.overstress(w, devs, ps, SPEC.raw["overstress"]["model"] + "_")
        assert r["worst"]["device"] == culprit and r["worst"]["pair"] == pair, r["worst"]
        assert r["worst"]["value"] == pytest.approx(value, abs=1e-12)
        # every other held device is worst at its d-s pair, 1.30 V
        for row in r["table"]:
            if row["device"] != culprit:
                assert row["worst_pair"] == "ds" and row["worst"] == pytest.approx(1.30)
    vals = {k: all_pass() | {"overstress": r["worst"]["value"]} for k in KEYS}
    _, f = check.judge(SPEC, vals, NO_UNMET)
    assert [x.split(" (")[0] for x in f] == (["overstress"] * 2 if fails else []), f


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_overstress_takes_the_worst_device_in_either_order(order):
    """Two devices past the limit by different amounts: the greater one, wherever it stands."""
    devs = stress_devices()
    h = held(devs)
    w = stress_waves(devs, h[1]["name"], "gd", -1.35)
    i = int(h[3]["name"][1:])
    w[f"s{i}"] = np.where(np.arange(len(T)) == 20, 0.6 - 1.40, 0.6)    # D's d-s and b-s: 1.40 V
    devs = devs if order == "forward" else devs[::-1]
    r = measure.overstress(w, devs)
    assert r["worst"]["device"] == h[3]["name"] and r["worst"]["value"] == pytest.approx(1.40)
    assert r["worst"]["pair"] in ("ds", "sb", "gs")


# ---- the bench's independent eye: lowest one minus highest zero, in either order

def plan():
    text = netlist.render("spice")
    return bench.Plan(SPEC, "typical", text, netlist.devices(text))


@pytest.mark.parametrize("order", ["low one first", "low one last"])
def test_the_independent_eye_height_in_either_order(order):
    """test_measure holds the lowest one early and the highest zero late; here also the reverse,
    and the rise and fall delays swapped, so neither min/max nor first/last can pass by order."""
    p = plan()
    rises, falls = p.edges(1, "vop"), p.edges(-1, "vop")
    dr, df = (90e-12, 84e-12) if order == "low one first" else (84e-12, 90e-12)
    vals = {f"cvoprise{k}": te + dr for k, te in enumerate(rises, 1)}
    vals |= {f"cvopfall{k}": te + df for k, te in enumerate(falls, 1)}
    vals[f"cvoprise{len(rises) + 1}"] = vals[f"cvopfall{len(falls) + 1}"] = None
    sent = p.seq[p.first:p.first + p.count]
    samples = [2.3 if s else 1.2 for s in sent]
    ones = [i for i, s in enumerate(sent) if s]
    zeros = [i for i, s in enumerate(sent) if not s]
    lo_one, hi_zero = (ones[0], zeros[-1]) if order == "low one first" else (ones[-1], zeros[0])
    samples[lo_one], samples[hi_zero] = 2.1, 1.3
    samples[ones[len(ones) // 2]] = 2.39                 # a higher one and a lower zero do not count
    samples[zeros[len(zeros) // 2]] = 1.15
    e = bench._independent_eye(p, vals, samples, sent, "vop")
    assert e["errors"] == 0
    assert e["height"] == pytest.approx(2.1 - 1.3)
    assert e["width"] == pytest.approx(1 - 6e-12 / p.ui)


# ---- every output: one output just past a limit decides the row, the other passing

GOOD_OUTPUT = dict(height=1.1, width=0.9, errors=0, dc_level=0.02)
# term -> (row, value just past its limit, value just inside it, the rows that then fail)
TERMS = {"height": ("eye_vertical", 0.96 - 1e-6, 0.96 + 1e-6, {"eye_vertical", "data_rate"}),
         "width": ("eye_horizontal", 0.6 - 1e-6, 0.6 + 1e-6, {"eye_horizontal", "data_rate"}),
         "errors": ("data_rate", 1, 0, {"data_rate"}),
         "dc_level": ("dc_level", 0.05 + 1e-6, 0.05 - 1e-6, {"dc_level"})}


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("term", list(TERMS))
@pytest.mark.parametrize("out", list(SPEC.outputs))
def test_one_output_just_past_a_limit_decides_the_row(out, term, side, order):
    """Each term of the per-output rows on each output, just past and just inside its limit, with
    the other output well inside, in both orders of the outputs: the row's figure is the failing
    output's and names it; just inside, nothing fails."""
    row, past, inside_, failing = TERMS[term]
    per = {o: dict(GOOD_OUTPUT) for o in SPEC.outputs}
    per[out][term] = past if side == "past" else inside_
    if order == "reversed":
        per = dict(reversed(list(per.items())))
    figs, where = bench.row_figures(COND, per)
    vals = {k: all_pass() | figs for k in KEYS}
    _, fails = check.judge(SPEC, vals, NO_UNMET, {k: where for k in KEYS})
    if side == "inside":
        assert fails == [], fails
        return
    assert {f.split(" (")[0] for f in fails} == failing, fails
    assert all(f" at {out}," in f for f in fails), fails
    if term != "errors":
        assert figs[row] == past and where[row] == out


def test_nan_never_passes_a_row():
    vals = {k: all_pass() for k in KEYS}
    for rid in SPEC.rows:
        v = {k: dict(x) for k, x in vals.items()}
        v[KEYS[0]][rid] = math.nan
        _, f = check.judge(SPEC, v, NO_UNMET)
        assert len(f) == 1 and f[0].startswith(rid), rid


@pytest.mark.parametrize("ma,stops", [(1.001, True), (0.999, False)], ids=["past", "inside"])
def test_an_operating_point_with_ma_in_a_rail_stops_the_bench(tmp_path, ma, stops):
    """The isolbox model's false DC solution (mA into the top rail) must never become a figure:
    just over 1 mA the bench stops with its cause; just under, the figure is made (and fails the
    static row by itself)."""
    states = {"vip_high": (9e-6, 4e-6), "vip_low": (7e-6, ma * 1e-3)}
    if stops:
        with pytest.raises(measure.MeasureError, match="vddh carries 1 mA .* a false DC solution"):
            synthetic_schematic(tmp_path, states=states)
    else:
        res = synthetic_schematic(tmp_path, states=states)[2]
        assert res["figures"]["static_current"] == pytest.approx(7e-6 + ma * 1e-3)
