"""Fast tests of the measurements on synthetic waveforms, of the raw reader and of the runner's
failures. Every worst/least/greatest value is tested on unequal inputs in both orders, so a swap
of min and max fails."""
import numpy as np
import pytest

from nss import bench, measure, netlist, ngspice, stimulus
from nss import spec as specmod
from nss.measure import MeasureError

UI = 100e-12
VTH = 1.8
LO, HI = 1.2, 2.4


def nrz(bits, lat=50e-12, tr=20e-12, jitter=None, level=None, t0=7e-12, dt=0.5e-12, tail=3):
    """A synthetic output: bit k between t0 + k*UI + lat + jitter[k] edges, ramps of tr centred
    there; level[k] adds to bit k's level. Runs `tail` UI past the last bit."""
    bits = np.asarray(bits)
    jitter = np.zeros(len(bits)) if jitter is None else np.asarray(jitter, float)
    level = np.zeros(len(bits)) if level is None else np.asarray(level, float)
    lv = np.where(bits == 1, HI, LO) + level
    pts = [(0.0, lv[0])]
    for k in range(1, len(bits)):
        c = t0 + k * UI + lat + jitter[k]
        pts += [(c - tr / 2, lv[k - 1]), (c + tr / 2, lv[k])]
    pts.append((t0 + (len(bits) + tail) * UI, lv[-1]))
    tp, vp = np.array(pts).T
    t = np.arange(0.0, tp[-1], dt)
    return t, np.interp(t, tp, vp)


BITS = [0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0]
T0 = 7e-12


def eye(t, v, bits=BITS):
    return measure.eye(t, v, bits, UI, T0, VTH, first=2, count=len(bits) - 4)


# ---- eye

def test_clean_eye_is_fully_open_at_the_right_latency():
    t, v = nrz(BITS)
    e = eye(t, v)
    assert e["errors"] == 0 and not e["closed"]
    assert e["width"] == pytest.approx(1.0, abs=1e-3)
    assert e["height"] == pytest.approx(HI - LO, abs=1e-6)
    assert e["latency"] == pytest.approx(50e-12, abs=0.1e-12)
    assert e["centre"] == pytest.approx(UI / 2, abs=0.1e-12)
    # samples at mid-bit of the output, and crossings paired with the right input edges
    assert e["sample_times"][0] == pytest.approx(T0 + 2 * UI + 50e-12 + UI / 2, abs=0.1e-12)
    assert all(0 < c - te < UI for c, te in zip(e["crossing_times"], e["edge_times"]))


@pytest.mark.parametrize("early_first", [True, False])
def test_eye_width_is_one_minus_max_minus_min_phase(early_first):
    jit = np.zeros(len(BITS))
    idx = [i for i in range(3, len(BITS) - 2) if BITS[i] != BITS[i - 1]]
    a, b = (idx[1], idx[-2]) if early_first else (idx[-2], idx[1])
    jit[a], jit[b] = -6e-12, +9e-12
    e = eye(*nrz(BITS, jitter=jit))
    assert e["width"] == pytest.approx(1 - 15e-12 / UI, abs=2e-3)
    # most edges are on time, so the latency stays 50 ps; the centre is the middle of the open
    # interval from the latest crossing (+9 ps) to the earliest one UI later (-6 ps + UI)
    assert e["latency"] == pytest.approx(50e-12, abs=0.1e-12)
    assert e["centre"] == pytest.approx((9e-12 - 6e-12 + UI) / 2, abs=0.2e-12)


@pytest.mark.parametrize("low_one_first", [True, False])
def test_eye_height_is_lowest_one_minus_highest_zero(low_one_first):
    lvl = np.zeros(len(BITS))
    ones = [i for i in range(2, len(BITS) - 2) if BITS[i] == 1]
    zeros = [i for i in range(2, len(BITS) - 2) if BITS[i] == 0]
    o, z = (ones[0], zeros[-1]) if low_one_first else (ones[-1], zeros[0])
    lvl[o], lvl[z] = -0.15, +0.05
    lvl[ones[1]] = +0.08           # a higher one and a lower zero must not count
    lvl[zeros[1]] = -0.07
    e = eye(*nrz(BITS, level=lvl))
    assert e["height"] == pytest.approx((HI - 0.15) - (LO + 0.05), abs=1e-6)


def test_latency_beyond_one_ui_is_found():
    e = eye(*nrz(BITS, lat=135e-12))
    assert e["errors"] == 0 and e["latency"] == pytest.approx(135e-12, abs=0.2e-12)


def test_inverted_output_is_closed_with_errors():
    t, v = nrz(BITS)
    e = eye(t, LO + HI - v)
    assert e["closed"] and e["errors"] > 0
    assert e["width"] == 0.0 and e["height"] <= 0.0


def test_output_carrying_another_pattern_is_caught():
    # the output carries a one where a zero was sent (a whole bit wrong, both edges present)
    k = next(i for i in range(4, len(BITS) - 4) if BITS[i - 1:i + 2] == [1, 0, 1])
    out = list(BITS)
    out[k] = 1
    e = eye(*nrz(out), bits=BITS)
    assert e["decision_errors"] == 1 and len(e["missing"]) == 2 and e["closed"]


def test_missing_pulse_is_an_error():
    bits_out = list(BITS)
    k = next(i for i in range(3, len(BITS) - 3) if BITS[i - 1:i + 2] == [0, 1, 0])
    bits_out[k] = 0                       # the output drops a single one
    e = eye(*nrz(bits_out), bits=BITS)
    assert e["errors"] >= 3 and len(e["missing"]) == 2 and e["closed"] and e["width"] == 0.0


def test_glitch_is_an_extra_crossing():
    t, v = nrz(BITS)
    k = 8
    assert BITS[k - 1] == BITS[k] == 0     # a zero with no edge on its left
    m = (t > T0 + k * UI + 50e-12 + 10e-12) & (t < T0 + k * UI + 50e-12 + 30e-12)
    v = v.copy()
    v[m] = HI                             # a short spike through the mid-level, between samples
    e = eye(t, v)
    assert e["decision_errors"] == 0 and len(e["extra"]) == 2
    assert e["errors"] == 2 and e["closed"] and e["width"] == 0.0 and e["height"] <= 0


def test_dead_output_is_closed_not_open():
    t, _ = nrz(BITS)
    e = eye(t, np.full_like(t, LO))
    assert e["closed"] and e["width"] == 0.0 and e["height"] <= 0
    assert e["errors"] >= sum(1 for i in range(2, len(BITS) - 2) if BITS[i])


@pytest.mark.parametrize("j", [45e-12, 70e-12])
def test_wide_jitter_narrows_then_closes_the_eye_never_a_negative_width(j):
    jit = np.zeros(len(BITS))
    idx = [i for i in range(3, len(BITS) - 2) if BITS[i] != BITS[i - 1]]
    jit[idx[2]], jit[idx[4]] = -j, +j
    e = eye(*nrz(BITS, jitter=jit, tr=2e-12))
    if j < UI / 2:
        assert not e["closed"] and e["width"] == pytest.approx(1 - 2 * j / UI, abs=0.01)
    else:                                 # more than half a UI late: taken as the next slot's edge
        assert e["closed"] and e["errors"] > 0 and e["width"] == 0.0


def test_run_too_short_fails():
    t, v = nrz(BITS, tail=0)
    with pytest.raises(MeasureError, match="tail"):
        measure.eye(t, v, BITS, UI, T0, VTH, first=2, count=len(BITS) - 2)


def test_no_edges_fails():
    t, v = nrz([0] * 10)
    with pytest.raises(MeasureError, match="edges"):
        measure.eye(t, v, [0] * 10, UI, T0, VTH, first=1)


def test_crossings_interpolate_and_give_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    tc, d = measure.crossings(t, v, 0.5)
    assert tc == pytest.approx([0.25, 2.75]) and list(d) == [1, -1]


# ---- DCD

@pytest.mark.parametrize("sign", [1, -1])
def test_dcd_is_ones_minus_zeros(sign):
    # every rising edge 5 ps early and every falling one 5 ps late when sign=1: each one is 10 ps
    # wider and each zero 10 ps narrower, so their mean widths differ by 20 ps = 0.2 UI (no halving)
    bits = BITS
    jit = np.array([0.0] + [(-5e-12 if bits[k] else 5e-12) * sign if bits[k] != bits[k - 1] else 0.0
                            for k in range(1, len(bits))])
    e = eye(*nrz(bits, jitter=jit))
    assert measure.dcd(e["crossing_times"], e["crossing_dirs"], UI) == pytest.approx(0.2 * sign, abs=0.01)


# ---- energy, DC level, static current, latch, overstress

def test_energy_sign_window_and_sum():
    t = np.linspace(0, 2e-9, 2001)
    v1, v2 = np.full_like(t, 1.2), np.full_like(t, 2.4)
    i1 = np.where(t < 1e-9, 1e-3, 0.0)        # 1 mA into the pin, only in the first ns
    i2 = np.full_like(t, -1e-4)                # 0.1 mA out of the pin: the block returns energy
    e = measure.energy_per_bit(t, {"vdd": (v1, i1), "vddh": (v2, i2)}, 0.5e-9, 10, UI)
    assert e["pins"]["vdd"] == pytest.approx(1.2 * 1e-3 * 0.5e-9 / 10, rel=1e-3)
    assert e["pins"]["vddh"] == pytest.approx(-2.4 * 1e-4 * 1e-9 / 10, rel=1e-6)
    assert e["per_bit"] == pytest.approx(e["pins"]["vdd"] + e["pins"]["vddh"])
    with pytest.raises(MeasureError, match="window"):
        measure.energy_per_bit(t, {"vdd": (v1, i1)}, 1.5e-9, 10, UI)


def test_dc_level():
    t = np.linspace(0, 1e-9, 100001)
    v = np.where(np.mod(t, 2e-10) < 1.2e-10, 2.4, 1.2)        # 60 % high
    d = measure.dc_level(t, v, 0, 1e-9, 1.8)
    assert d["mean"] == pytest.approx(1.2 + 0.6 * 1.2, abs=1e-3)
    assert d["value"] == pytest.approx(0.12 / 1.8, abs=1e-3)
    d = measure.dc_level(t, 3.6 - v, 0, 1e-9, 1.8)            # below the middle: same magnitude
    assert d["value"] == pytest.approx(0.12 / 1.8, abs=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_static_current_takes_the_greater_state(order):
    states = {"a": {"vdd": 2e-6, "vddh": 1e-6}, "b": {"vdd": -9e-6, "vddh": 3e-6}}
    r = measure.static_current({k: states[k] for k in order})
    assert r["state"] == "b" and r["value"] == pytest.approx(12e-6)
    assert r["per_state"]["a"] == pytest.approx(3e-6)


def test_latch_state_check():
    measure.latch_state(2.39, 1.21, True, 1.8)
    measure.latch_state(1.21, 2.39, False, 1.8)
    with pytest.raises(MeasureError, match="lost to the latch"):
        measure.latch_state(1.21, 2.39, True, 1.8)
    with pytest.raises(MeasureError, match="lost to the latch"):
        measure.latch_state(2.39, 1.21, False, 1.8)


DEVS = [dict(name="A", model="sg13_lv_nmos", d="x", g="y", s="z", b="z"),
        dict(name="B", model="sg13_lv_pmos", d="y", g="x", s="w", b="w"),
        dict(name="H", model="sg13_hv_nmos", d="x", g="u", s="z", b="z")]


def waves():
    t = np.linspace(0, 1, 11)
    return {"x": np.full_like(t, 1.0), "y": np.where(t > 0.5, 2.4, 0.0), "z": np.zeros_like(t),
            "w": np.full_like(t, 3.0), "u": np.full_like(t, 5.0)}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_overstress_takes_the_greatest_magnitude(order):
    r = measure.overstress(waves(), [DEVS[i] for i in order])
    # B: d=y, s=w: y - w reaches -3.0 V (a negative extreme: the magnitude counts), above A's
    # 2.4 V; the hv device (5 V) is not held
    assert r["worst"] == dict(device="B", pair="ds", value=pytest.approx(3.0, abs=1e-9))
    a = next(x for x in r["table"] if x["device"] == "A")
    assert a["worst"] == pytest.approx(2.4) and a["gd"] == pytest.approx(1.4) and a["sb"] == 0.0
    assert {x["device"] for x in r["table"]} == {"A", "B"}


def test_overstress_missing_net_or_no_device_fails():
    w = waves()
    del w["y"]
    with pytest.raises(MeasureError, match="no waveform"):
        measure.overstress(w, DEVS)
    with pytest.raises(MeasureError, match="no device"):
        measure.overstress(waves(), DEVS[2:])


# ---- stimulus

def test_prbs7_period_and_balance():
    b = stimulus.prbs7(254)
    assert b[:127] == b[127:] and sum(b[:127]) == 64
    assert b[:7] == [0, 0, 0, 0, 0, 0, 1] and b[120:127] == [1] * 7


def test_pwl_edges_and_complement():
    pts = stimulus.pwl_points([0, 1, 1, 0], UI, 14e-12, 1.2)
    assert pts == [(0.0, 0.0), (UI, 0.0), (UI + 14e-12, 1.2), (3 * UI, 1.2), (3 * UI + 14e-12, 0.0),
                   (4 * UI, 0.0)]
    inv = stimulus.pwl_points([0, 1, 1, 0], UI, 14e-12, 1.2, invert=True)
    assert [v for _, v in inv] == [1.2 - v for _, v in pts]


# ---- the bench's own parsing and independent figures (no simulation)

def test_parse_meas_values_failures_and_unparsed():
    log = "crise1              =  1.101636e-09\n meas tran crise2 when v(vop)=1.8 rise=2 failed!\n"
    assert bench.parse_meas(log, ["crise1", "crise2"]) == {"crise1": 1.101636e-09, "crise2": None}
    with pytest.raises(bench.BenchError, match="crise3"):
        bench.parse_meas(log, ["crise3"])


def plan():
    text = netlist.render("spice")
    return bench.Plan(specmod.load(), "typical", text, netlist.devices(text))


@pytest.mark.parametrize("flip", [False, True])
def test_independent_overstress_takes_the_greatest_magnitude(flip):
    p = plan()
    n = len(p.pairs())
    vals = {}
    for j in range(n):
        vals[f"osmax{j}"], vals[f"osmin{j}"] = 0.5, -0.4
    a, b = (1, n - 1) if flip else (n - 1, 1)
    vals[f"osmin{a}"] = -1.25          # a negative extreme must count by its magnitude
    vals[f"osmax{b}"] = 1.1
    r = bench.independent_overstress(p, vals)
    assert r["value"] == pytest.approx(1.25) and r["pair"] == "-".join(p.pairs()[a])


@pytest.mark.parametrize("out", ["vop", "vom"])
def test_independent_eye_pairs_edges_and_counts_errors(out):
    """Each output's crossings are paired with the edges of the bits it carries (vom: the
    complement, so its rises follow the data's falls)."""
    p = plan()
    rises, falls = p.edges(1, out), p.edges(-1, out)
    assert (rises, falls) == ((p.edges(1), p.edges(-1)) if out == "vop" else (p.edges(-1), p.edges(1)))
    vals = {f"c{out}rise{k}": te + 90e-12 for k, te in enumerate(rises, 1)}
    vals |= {f"c{out}fall{k}": te + 84e-12 for k, te in enumerate(falls, 1)}
    vals[f"c{out}rise{len(rises) + 1}"] = vals[f"c{out}fall{len(falls) + 1}"] = None
    sent = p.bits(out)[p.first:p.first + p.count]
    samples = [2.3 if s else 1.2 for s in sent]
    one = sent.index(1)
    samples[one] = 2.1                                # the lowest one
    zero = len(sent) - 1 - sent[::-1].index(0)
    samples[zero] = 1.3                               # the highest zero
    e = bench._independent_eye(p, vals, samples, sent, out)
    assert e["errors"] == 0 and e["width"] == pytest.approx(1 - 6e-12 / p.ui)
    assert e["height"] == pytest.approx(2.1 - 1.3)
    vals[f"c{out}rise{len(rises) + 1}"] = 1e-8             # one crossing too many
    e = bench._independent_eye(p, vals, samples, sent, out)
    assert e["errors"] == 1 and e["width"] == 0.0
    vals[f"c{out}rise{len(rises) + 1}"] = None
    vals[f"c{out}fall3"] = None                             # one crossing missing
    assert bench._independent_eye(p, vals, samples, sent, out)["errors"] == 1


@pytest.mark.parametrize("kind,want", [("min", ("vom", 0.95)), ("max", ("vop", 1.05))])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_takes_the_least_or_greatest_output_in_either_order(kind, want, order):
    vals = {"vop": 1.05, "vom": 0.95}
    if order == "reversed":
        vals = dict(reversed(list(vals.items())))
    assert measure.worst(vals, kind) == want


def test_worst_never_lets_nan_pass_and_refuses_bad_input():
    assert measure.worst({"vop": 1.0, "vom": float("nan")}, "min")[0] == "vom"
    assert measure.worst({"vom": float("nan"), "vop": 1.0}, "max")[0] == "vom"
    for bad in (({}, "min"), ({"vop": 1.0}, "least")):
        with pytest.raises(measure.MeasureError):
            measure.worst(*bad)


# ---- raw reader and runner (a small RC deck, no kit models)

RC = """* rc
V1 a 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 1p
.control
{opt}
tran 10p 2n
write out.raw v(a) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_runs():
    return (ngspice.run(RC.format(opt=""), "pytest/rc_binary"),
            ngspice.run(RC.format(opt="set filetype=ascii"), "pytest/rc_ascii"))


def test_raw_binary_and_ascii_agree(rc_runs):
    b, a = rc_runs[0].raw, rc_runs[1].raw
    assert b.names == ["time", "v(a)", "v(b)"] and a.names == b.names
    assert len(b.t) > 100 and np.allclose(a["v(b)"], b["v(b)"], atol=1e-6)
    assert b["v(a)"].max() == pytest.approx(1.0)
    with pytest.raises(ngspice.SimError, match="not in the raw file"):
        b["v(c)"]


@pytest.mark.parametrize("which", [0, 1])
def test_garbled_or_removed_raw_fails(rc_runs, which, tmp_path):
    src = (rc_runs[which].folder / "out.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(src[:-100])
    with pytest.raises(ngspice.SimError, match="garbled"):
        ngspice.Raw(cut)
    nohead = tmp_path / "nohead.raw"
    nohead.write_bytes(src.replace(b"No. Points:", b"No. Pints:"))
    with pytest.raises(ngspice.SimError, match="garbled"):
        ngspice.Raw(nohead)
    with pytest.raises(ngspice.SimError, match="not found"):
        ngspice.Raw(tmp_path / "gone.raw")


def test_runner_fails_on_a_missing_raw_file():
    with pytest.raises(ngspice.SimError, match="no out.raw"):
        ngspice.run(RC.format(opt="").replace("write out.raw v(a) v(b)", ""), "pytest/noraw")


def test_runner_fails_on_non_convergence():
    deck = """* a loop with no consistent solution after 1 ns
V1 a 0 DC 1
B1 b 0 V = time > 1n ? (v(b) > 0.5 ? 0 : 1) : 0
R1 b a 1k
.control
tran 1p 2n
write out.raw v(b)
.endc
.end
"""
    # ngspice writes a partial out.raw and exits 0: the log must fail the run
    with pytest.raises(ngspice.SimError, match="timestep too small"):
        ngspice.run(deck, "pytest/tstep")
    op = "* two sources fight\nV1 a 0 DC 1\nV2 a 0 DC 2\n.control\nop\nwrite out.raw v(a)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimError, match="singular matrix"):
        ngspice.run(op, "pytest/singular")


def test_runner_fails_on_a_missing_model():
    deck = RC.format(opt="").replace("C1 b 0 1p", "X1 b 0 nosuch")
    with pytest.raises(ngspice.SimError, match="missing"):
        ngspice.run(deck, "pytest/nomodel")


def test_runner_fails_without_the_tool_or_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimError, match="not on PATH"):
        ngspice.run(RC.format(opt=""), "pytest/notool")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ngspice.SimError, match="PDK_ROOT"):
        ngspice.run(RC.format(opt=""), "pytest/nokit")
