"""The block's bench: the PRBS transient and two DC operating points, measured twice.

usage: python -m nss.bench [--dut FILE] [--label L] [--name N] [--corner typical]
       writes build/bench/<name>/<corner>/results.json and eye.png (name: the label unless given);
       exit 1 with 'error:' on failure

Every figure is measured in Python from the raw files (nss/measure.py) and again by ngspice's own
`meas` / `print` in the same runs ('independent'): crossing times, energy, overstress and the
operating points in the runs themselves, the sample values at the Python eye's sample times and the
mean level in a short second ngspice pass that loads the transient's raw file. The report is made
from the run's files alone (report_of: the raw files, the logs, the decks), and the spec check calls
the same function on the same folders, so that a report that is not its run's fails there.

Every output of the block (the specification's interface: vop carries the data, vom its
complement) is judged against the bits it carries: its eye, bit errors and DC level. The rows the
brief states for 'the output' take the worst output (detail.worst names it); the rate is met only
when every output meets it.

Timing: bit k of the sent sequence (lead zeros, the PRBS7 pattern, a tail holding its last bit)
leaves the source at k*UI; t0 = edge/2 is the source's first mid-level point. The pattern bits
as they reach an output span [t0 + lead*UI + L, t0 + (lead+bits)*UI + L], L that output's
measured latency: its DC level is taken over that window, the energy over the data output's.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from nss import measure, netlist, ngspice, stimulus
from nss import spec as specmod
from nss.gitinfo import commit

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "templates"
OUT = ROOT / "build" / "bench"
SEED = 1          # ngspice setseed: fixed, so a later mismatch corner repeats to the digit
COMMAND = "ngspice -b deck.cir"     # how nss/ngspice.py runs every deck, in the deck's folder
# the folders of one bench run (under build/sim/bench/<name>/<corner>): the two operating points,
# the PRBS transient and the post pass that measures its raw file again
RUN_PARTS = ("op_vip_high", "op_vip_low", "prbs", "post")
TAIL = 4          # bits after the pattern: the last pattern bits must reach the output
# a rail current at an operating point above which the solution is the isolbox model's false one
# (measured: mA into the top rail), fifty times the static row's 20 uA limit
FALSE_OP = 1e-3
# the predriver's second inverter, as in the hand-made bench: 3 x 2 um NMOS in 2 fingers,
# 3 x 5.2 um PMOS in 6 fingers
PRE2 = dict(wn2="6", ngn2=2, wp2="15.6", ngp2=6)
FIGURES = ("data_rate", "eye_vertical", "eye_horizontal", "energy", "static_current",
           "overstress", "dc_level")


class BenchError(RuntimeError):
    """The bench could not give a complete result; the message says why."""


def rel(p: Path | str) -> str:
    """A path as a report names it: relative to the repository when inside it, else absolute."""
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def _g(x) -> str:
    return f"{x:.6g}"


def _load(spec) -> dict:
    """Output stage and predriver sizes from the specification's load section."""
    ld = spec.raw["load"]
    up = {k: _g(specmod.um(ld["upper_pmos"][k])) for k in ("w", "l")} | {"ng": int(ld["upper_pmos"]["ng"])}
    lo = {k: _g(specmod.um(ld["lower_nmos"][k])) for k in ("w", "l")} | {"ng": int(ld["lower_nmos"]["ng"])}
    p = ld["predriver"]
    pre = dict(wn=_g(specmod.um(p["wn"])), wp=_g(specmod.um(p["wp"])), ng_p=int(p["ng_p"]), **PRE2)
    return dict(up=up, lo=lo, pre=pre, c_mod=_g(spec.c_mod))


class Conditions:
    """Timing, levels and bits of the PRBS bench at one corner, from the specification alone (the
    bench runs under them and the spec check re-measures under them, never under a report's)."""

    def __init__(self, spec, corner: str):
        self.spec, self.c = spec, spec.corner(corner)
        self.corner = corner
        self.ui, self.edge = 1.0 / spec.rate, spec.edge
        self.pattern = stimulus.prbs7(spec.bits)
        self.seq = stimulus.sequence(self.pattern, spec.lead_bits, TAIL)
        self.first, self.count, self.tail = spec.lead_bits, spec.bits, TAIL
        self.t0 = self.edge / 2
        self.stop = len(self.seq) * self.ui
        vdd = self.c["vdd_v"]
        # the top rail and the output stage's rails follow the corner's Vdd (2 Vdd and Vdd)
        self.v = dict(vdd=vdd, vddh=spec.vddh * vdd / spec.vdd, vdrv=vdd, vddo=spec.vddh * vdd / spec.vdd,
                      vddc=vdd)
        self.vth = 1.5 * vdd
        self.outputs = list(spec.outputs)

    def bits(self, out: str) -> list[int]:
        """The sent bits as output `out` carries them (the complement where the spec says so)."""
        return [1 - b for b in self.seq] if self.spec.outputs[out] else list(self.seq)

    def edges(self, direction: int, out: str | None = None) -> list[float]:
        """Source mid-level times of the judged edges of one direction of the bits that `out`
        carries (the sent bits when out is None), in order."""
        s, res = (self.bits(out) if out else self.seq), []
        for k in range(self.first, min(self.first + self.count, len(s) - 1) + 1):
            if s[k] != s[k - 1] and (1 if s[k] else -1) == direction:
                res.append(self.t0 + k * self.ui)
        return res

    def window(self, latency: float) -> tuple[float, float]:
        """The pattern bits as they reach an output of this latency."""
        lat = latency if np.isfinite(latency) else 0.0
        return (self.t0 + self.first * self.ui + lat, self.t0 + (self.first + self.count) * self.ui + lat)


class Plan(Conditions):
    """The bench's conditions with its DUT: net names and the pairs the overstress row holds."""

    def __init__(self, spec, corner: str, dut_text: str, devices: list[dict]):
        super().__init__(spec, corner)
        ports = netlist.subckt_ports(dut_text, spec.block)
        if ports != list(spec.ports):
            raise BenchError(f"the DUT's .subckt {spec.block} ports {ports} differ from the "
                             f"specification's interface {list(spec.ports)}: the bench connects by position")
        self.top = {p: ("0" if p == "vss" else p) for p in spec.ports}
        self.devices = devices
        # the commit of the run, taken once: every deck's title and the report carry the same one
        self.commit = commit()
        nets = sorted({d[x] for d in devices for x in "dgsb"})
        self.nets = nets
        self.dut_text = dut_text

    def vec(self, net: str) -> str | None:
        """The ngspice vector of a DUT net (None for ground): ports are top nets, the rest xdut.*"""
        if net in self.top:
            return None if self.top[net] == "0" else f"v({self.top[net]})"
        return f"v(xdut.{net})"

    def saved(self) -> list[str]:
        base = ["v(din)", "v(dinb)", "v(vip)", "v(vim)"] + [f"v({o})" for o in self.outputs] + \
               ["v(vdd)", "v(vddh)", "i(vdd)", "i(vddh)", "v(outp)", "v(outm)"]
        return base + [x for x in (self.vec(n) for n in self.nets) if x and x not in base]

    def pairs(self) -> list[tuple[str, str]]:
        """The distinct net pairs that the overstress check holds (same-net pairs are 0 V)."""
        out = []
        for d in self.devices:
            if not d["model"].startswith(self.spec.raw["overstress"]["model"] + "_"):
                continue
            for p in self.spec.raw["overstress"]["pairs"]:
                a, b = d[p[0]], d[p[1]]
                if self.vec(a) != self.vec(b) and (a, b) not in out:
                    out.append((a, b))
        return out


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), trim_blocks=True,
                              lstrip_blocks=True, undefined=jinja2.StrictUndefined)


# the deck's first line becomes the raw file's 'Title:' and the log's 'Circuit:' line: it carries
# the commit of the run and a hash of the deck's other lines (seal), so that the spec check binds a
# report to the commit its raw files were made at, and each raw file and log to the deck that made it
TITLE_COMMIT = re.compile(r"\(commit ([^()]+)\)\s*$")


def seal(deck: str) -> str:
    """The deck with '[deck <hash>]' in its title line (before the commit, if any): the first 16
    hex digits of the sha256 of every line after the title."""
    title, body = deck.split("\n", 1)
    tag = f"[deck {hashlib.sha256(body.encode()).hexdigest()[:16]}]"
    title = title.replace(" (commit ", f" {tag} (commit ", 1) if " (commit " in title else f"{title} {tag}"
    return f"{title}\n{body}"
# the lines around the DUT inside every deck: the spec check reads the DUT that ran from there
DUT_BEGIN, DUT_END = "* ---- the block under test, inline ----", "* ---- end of the block under test ----"


def _common(plan: Plan, title: str) -> dict:
    c = plan.c
    return dict(title=f"{title} (commit {plan.commit})", dut_begin=DUT_BEGIN, dut_end=DUT_END,
                corner=dict(name=c["name"], mos_lv=c["mos_lv"], cap=c["cap"], dio=c["dio"], temp=_g(c["temp"])),
                v={k: _g(x) for k, x in plan.v.items()}, dut=plan.dut_text.strip(), block=plan.spec.block,
                dut_nets=[plan.top[p] for p in plan.spec.ports], seed=SEED, saved=plan.saved(),
                **_load(plan.spec))


def static_deck(plan: Plan, vip_high: bool) -> str:
    """The bench with DC sources at one input state: an operating point, printed and saved."""
    v = plan.v["vdrv"]
    ctx = _common(plan, f"{plan.spec.block} bench: DC operating point, vip {'high' if vip_high else 'low'}")
    ctx["v"] |= dict(din=_g(v if vip_high else 0.0), dinb=_g(0.0 if vip_high else v))
    ctx.update(printed=["i(vdd)", "i(vddh)", "v(vop)", "v(vom)"],
               saved=["i(vdd)", "i(vddh)", "v(vop)", "v(vom)", "v(vip)", "v(vim)"])
    return seal(_env().get_template("static.j2").render(**ctx))


def _diff(plan: Plan, a: str, b: str) -> str:
    va, vb = plan.vec(a), plan.vec(b)
    return f"{va} - {vb}" if va and vb else (va if va else f"-{vb}")


def prbs_meas(plan: Plan) -> list[str]:
    """ngspice measurements known before the run: for each output, every judged crossing through
    the mid-level of the bits it carries, one more of each direction that must fail (an extra
    crossing otherwise); and the max and min of every overstress pair's difference over the run."""
    td = plan.t0 + plan.first * plan.ui
    out = []
    for o in plan.outputs:
        for d, kw in ((1, "rise"), (-1, "fall")):
            for k in range(1, len(plan.edges(d, o)) + 2):
                out.append(f"meas tran c{o}{kw}{k} when v({o})={_g(plan.vth)} {kw}={k} td={td:.9e}")
    for j, (a, b) in enumerate(plan.pairs()):
        out += [f"let osd{j} = {_diff(plan, a, b)}", f"meas tran osmax{j} max osd{j}",
                f"meas tran osmin{j} min osd{j}"]
    return out


def prbs_deck(plan: Plan) -> str:
    """The bench with the PRBS sources: the transient, its `meas` lines, the raw file."""
    ctx = _common(plan, f"{plan.spec.block} bench: PRBS7 at {plan.spec.rate / 1e9:g} Gb/s")
    ctx.update(sources=stimulus.sources(plan.seq, plan.ui, plan.edge, plan.v["vdrv"]),
               max_step=f"{plan.spec.max_step:.6g}", stop=f"{plan.stop:.9e}", meas=prbs_meas(plan))
    return seal(_env().get_template("prbs.j2").render(**ctx))


def post_deck(raw_rel: str, outputs: dict, window: tuple[float, float]) -> str:
    """A pass without a circuit: load the transient's raw file; for each output (`outputs` maps it
    to its sample times and its pattern window) measure it at the Python eye's sample times and
    its mean; and the rails' charge over the energy window; then quit."""
    a, b = window
    lines = ["* post-measurement of the PRBS run", ".control", f"load {raw_rel}"]
    for o, (samples, (oa, ob)) in outputs.items():
        lines += [f"meas tran s{o}{k} find v({o}) at={ts:.12e}" for k, ts in enumerate(samples)]
        lines.append(f"meas tran avg{o} avg v({o}) from={oa:.12e} to={ob:.12e}")
    lines += [f"meas tran qvdd integ i(vdd) from={a:.12e} to={b:.12e}",
              f"meas tran qvddh integ i(vddh) from={a:.12e} to={b:.12e}", "quit", ".endc", ".end"]
    return seal("\n".join(lines) + "\n")


NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse_meas(log: str, names: list[str]) -> dict:
    """{name: value, or None where ngspice reports the measure failed}; a name that is neither
    reported nor failed is an error (an unparsed line must not read as a value)."""
    # a value is a whole token: what follows it on its line is nothing or another 'key= value'
    # (ngspice's 'at=', 'from=', 'to='), so that a garbled number is never read as its first digits
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(rf"(?m)^\s*([\w()#.]+)\s+=\s+{NUM}(?=$|\s+\w+=\s*\S)", log)}
    failed = {m.group(1).lower() for m in re.finditer(r"(?mi)^\s*meas\s+\w+\s+(\w+)\s.*failed!", log)}
    out = {}
    for n in names:
        n = n.lower()
        if n in got:
            out[n] = got[n]
        elif n in failed:
            out[n] = None
        else:
            raise BenchError(f"ngspice's output has no value and no failure for '{n}'")
    return out


def _need(vals: dict, names: list[str], what: str) -> list[float]:
    bad = [n for n in names if vals[n] is None]
    if bad:
        raise BenchError(f"ngspice could not measure {what}: {', '.join(bad)}")
    return [vals[n] for n in names]


def _eye_ok(spec, corner: str, errors: int, height: float, width: float) -> bool:
    """The rate row's verdict on one output: no bit error and both eye rows met at this corner."""
    rv, rh = spec.rows["eye_vertical"], spec.rows["eye_horizontal"]
    return errors == 0 and rv.passes(height, corner) and rh.passes(width, corner)


def row_figures(cond: Conditions, per: dict) -> tuple[dict, dict]:
    """The rows the brief states for 'the output', from each output's eye and level (`per` maps an
    output to {'height', 'width', 'errors', 'dc_level'}): the worst output per row, and the rate
    met only when every output meets it. Returns (figures, {row: the output that sets it})."""
    rows = cond.spec.rows
    figs, where = {}, {}
    for rid, key in (("eye_vertical", "height"), ("eye_horizontal", "width"), ("dc_level", "dc_level")):
        where[rid], figs[rid] = measure.worst({o: per[o][key] for o in per}, rows[rid].kind)
    ok = {o: _eye_ok(cond.spec, cond.corner, p["errors"], p["height"], p["width"]) for o, p in per.items()}
    figs["data_rate"] = cond.spec.rate if all(ok.values()) else 0.0
    where["data_rate"] = ", ".join(o for o in per if not ok[o]) or "every output"
    return figs, where


def output_measures(cond: Conditions, raw: ngspice.Raw) -> dict:
    """Every output's eye (against the bits it carries), DC level over its own pattern window and
    nominal duty-cycle distortion, from the PRBS run's raw file: {output: {...}}. The bench and the
    spec check both call this, so the check re-makes the report's figures with the same code."""
    t, res = raw.t, {}
    for o in cond.outputs:
        v = raw[f"v({o})"]
        e = measure.eye(t, v, cond.bits(o), cond.ui, cond.t0, cond.vth, cond.first, cond.count)
        win = cond.window(e["latency"])
        dc = measure.dc_level(t, v, win[0], win[1], cond.vth)
        dcd = measure.dcd(e["crossing_times"], e["crossing_dirs"], cond.ui) if not e["closed"] else None
        res[o] = dict(eye=e, height=e["height"], width=e["width"], errors=e["errors"], latency=e["latency"],
                      window=list(win), mean=dc["mean"], dc_level=dc["value"], dcd=dcd)
    return res


def energy(cond: Conditions, raw: ngspice.Raw, window: tuple[float, float]) -> dict:
    """The block's energy per bit over the energy window (measure.energy_per_bit)."""
    pins = {p: (raw[f"v({p})"], -raw[f"i({p})"]) for p in ("vdd", "vddh")}
    return measure.energy_per_bit(raw.t, pins, window[0], cond.count, cond.ui)


STATES = {"vip_high": True, "vip_low": False}


def op_rails(plan: Conditions, raw: ngspice.Raw, vip_high: bool) -> dict:
    """The rail currents delivered into the block at one operating point ({rail: A}), after
    checking that the latch holds the state its input asks for."""
    vop, vom = float(raw["v(vop)"][0]), float(raw["v(vom)"][0])
    measure.latch_state(vop, vom, vip_high, plan.vth)
    # ngspice's source current flows into its + terminal: the current delivered is -i
    rails = {"vdd": -float(raw["i(vdd)"][0]), "vddh": -float(raw["i(vddh)"][0])}
    # the isolbox model has a false DC solution with n1/n2 below ground and mA in the top rail (the
    # toolchain notes): a solution that is not the circuit's never becomes a figure
    bad = {r: i for r, i in rails.items() if abs(i) > FALSE_OP}
    if bad:
        raise measure.MeasureError(f"operating point with vip {'high' if vip_high else 'low'}: "
                                   + ", ".join(f"{r} carries {i * 1e3:.3g} mA" for r, i in bad.items())
                                   + f" (over {FALSE_OP * 1e3:g} mA): a false DC solution, not the circuit's")
    return rails


def _run_statics(plan: Plan, label: str) -> None:
    """Both operating points, in parallel; each stops here when the latch is lost or the solution
    is the false one (op_rails), before the long transient."""
    with ThreadPoolExecutor(max_workers=2) as ex:
        runs = dict(zip(STATES, ex.map(lambda s: ngspice.run(static_deck(plan, STATES[s]), f"{label}/op_{s}"),
                                       STATES)))
    for s, r in runs.items():
        op_rails(plan, r.raw, STATES[s])


def statics_of(plan: Conditions, folders: dict):
    """Both operating points from their run folders: Python values from the raw files,
    independent ones from ngspice's `print` in the logs."""
    py, ind, rails, levels = {}, {}, {}, {}
    for s in STATES:
        raw = ngspice.Raw(folders[f"op_{s}"] / "out.raw")
        py[s] = op_rails(plan, raw, STATES[s])
        p = parse_meas(_log(folders[f"op_{s}"]), ["i(vdd)", "i(vddh)", "v(vop)", "v(vom)"])
        p = dict(zip(p, _need(p, list(p), "the operating point")))
        ind[s] = abs(p["i(vdd)"]) + abs(p["i(vddh)"])
        rails[s] = {"vdd": -p["i(vdd)"], "vddh": -p["i(vddh)"]}
        levels[s] = dict(vop=float(raw["v(vop)"][0]), vom=float(raw["v(vom)"][0]), rails=py[s],
                         independent_rails=rails[s])
    return measure.static_current(py), ind, levels


def _log(folder: Path) -> str:
    """The ngspice log of a run folder (nss/ngspice.py writes it beside the deck)."""
    path = Path(folder) / "ngspice.log"
    if not path.is_file():
        raise BenchError(f"{path}: the log of the run is missing: ngspice's own measures are unknown")
    try:
        return path.read_text()
    except UnicodeDecodeError as e:
        raise BenchError(f"{path}: the log of the run is not text ({e.reason} at byte {e.start})") from None


def overstress(plan: Plan, raw: ngspice.Raw) -> dict:
    """measure.overstress of every held device of the DUT over the whole PRBS run."""
    spec = plan.spec
    waves = {n: (np.zeros_like(raw.t) if plan.vec(n) is None else raw[plan.vec(n)]) for n in plan.nets}
    return measure.overstress(waves, plan.devices, tuple(spec.raw["overstress"]["pairs"]),
                              spec.raw["overstress"]["model"] + "_")


def dut_of_deck(deck: str) -> str:
    """The DUT's netlist as a deck holds it (between DUT_BEGIN and DUT_END)."""
    a, b = deck.find(DUT_BEGIN), deck.find(DUT_END)
    if a < 0 or b < a:
        raise BenchError("the deck does not hold the block under test between its marker lines")
    return deck[a + len(DUT_BEGIN):b].strip() + "\n"


def _independent_eye(plan: Plan, vals: dict, samples: list[float], sent: list[int], out: str) -> dict:
    """The eye of output `out` from ngspice's crossing times (k-th rise/fall paired with the k-th
    edge of that direction in the bits it carries) and its values at the sample times; the same
    definitions as measure.eye."""
    devs, missing, extra = [], 0, 0
    for d, kw in ((1, "rise"), (-1, "fall")):
        te = plan.edges(d, out)
        for k, tk in enumerate(te, 1):
            tc = vals[f"c{out}{kw}{k}"]
            if tc is None:
                missing += 1
            else:
                devs.append(tc - tk)
        extra += vals[f"c{out}{kw}{len(te) + 1}"] is not None
    vs = np.array(samples)
    sent = np.array(sent)
    height = float(vs[sent == 1].min() - vs[sent == 0].max())
    errors = int(np.sum((vs > plan.vth).astype(int) != sent)) + missing + extra
    width = 1.0 - (max(devs) - min(devs)) / plan.ui if devs else 0.0
    closed = errors > 0 or width <= 0 or height <= 0
    lat = float(np.median(devs)) if devs else float("nan")
    return dict(width=0.0 if closed else width, height=min(height, 0.0) if closed else height,
                errors=errors, latency=lat, crossings=len(devs),
                centre=(max(devs) + min(devs) + plan.ui) / 2 - lat if devs else float("nan"))


def independent_overstress(plan: Plan, vals: dict) -> dict:
    """The worst |v(a) - v(b)| from ngspice's max and min of each pair's difference: the greater
    of |max| and |min|, then the greatest pair. Returns {'pair': 'a-b', 'value', 'table':
    {'a-b': V}}."""
    best, table = None, {}
    for j, (a, b) in enumerate(plan.pairs()):
        hi, lo = _need(vals, [f"osmax{j}", f"osmin{j}"], f"the overstress of {a}-{b}")
        w = table[f"{a}-{b}"] = max(abs(hi), abs(lo))
        if best is None or w > best["value"]:
            best = dict(pair=f"{a}-{b}", value=w)
    if best is None:
        raise BenchError("no device pair to check for overstress")
    return best | dict(table=table)


def post_inputs(plan: Conditions, per: dict) -> dict:
    """What the post pass measures for each output: its Python eye's sample times and its window."""
    return {o: (per[o]["eye"]["sample_times"], per[o]["window"]) for o in plan.outputs}


def _ngspice_figures(plan: Plan, folders: dict, per: dict, win: tuple) -> tuple[dict, dict]:
    """The independent figures (all but the static current) from the transient's own `meas`
    results and from the post pass at each output's Python sample times and pattern window (the
    post deck must be the one these times make: else its values are of other samples)."""
    mv = parse_meas(_log(folders["prbs"]), [ln.split()[2] for ln in prbs_meas(plan) if ln.startswith("meas")])
    deck = folders["post"] / "deck.cir"
    try:
        text = deck.read_text() if deck.is_file() else None
    except UnicodeDecodeError:
        text = None
    if text != post_deck(POST_RAW, post_inputs(plan, per), win):
        raise BenchError(f"{deck}: missing, or not the post pass of this transient's eye (its sample times "
                         f"and windows)")
    names = [f"s{o}{k}" for o in plan.outputs for k in range(len(per[o]["eye"]["sample_times"]))]
    pv = parse_meas(_log(folders["post"]), names + [f"avg{o}" for o in plan.outputs] + ["qvdd", "qvddh"])
    qvdd, qvddh = _need(pv, ["qvdd", "qvddh"], "the energy window's charge")
    ind = {}
    for o in plan.outputs:
        n = len(per[o]["eye"]["sample_times"])
        samples = _need(pv, [f"s{o}{k}" for k in range(n)], f"v({o}) at the sample times")
        (avg,) = _need(pv, [f"avg{o}"], f"the mean of v({o})")
        ie = _independent_eye(plan, mv, samples, per[o]["eye"]["sent"], o)
        ind[o] = ie | dict(mean=avg, dc_level=abs(avg - plan.vth) / plan.vth)
    figs, where = row_figures(plan, ind)
    os_ind = independent_overstress(plan, mv)
    # the rails are ideal DC sources: energy = V x charge, the charge into the block -Q
    figs |= dict(energy=-(plan.v["vdd"] * qvdd + plan.v["vddh"] * qvddh) / plan.count,
                 overstress=os_ind["value"])
    return figs, dict(independent_overstress_worst=os_ind, independent_outputs=ind, independent_worst=where)


# the post pass loads the transient's raw file from its sibling folder
POST_RAW = "../prbs/out.raw"


def report_of(plan: Plan, folders: dict, label: str, corner: str, run_commit: str):
    """The bench's report made from the files of its run alone (`folders`: {part: folder}, the
    operating points, the PRBS transient and the post pass): every figure in Python from the raw
    files and by ngspice from the logs, the run's conditions from the specification. The bench
    writes what this returns and the spec check calls it again on the same folders, so a report
    that is not its run's, in any field, is found. Returns (report, per-output measures, the PRBS
    raw file)."""
    spec = plan.spec
    static, static_ind, levels = statics_of(plan, folders)
    raw = ngspice.Raw(folders["prbs"] / "out.raw")
    t = raw.t
    per = output_measures(plan, raw)
    figs, where = row_figures(plan, per)
    win = tuple(per[plan.outputs[0]]["window"])          # the energy window: the data output's
    en = energy(plan, raw, win)
    os_ = overstress(plan, raw)
    # the block's input has the predriver's own distortion: for information beside the outputs'
    ei = measure.eye(t, raw["v(vip)"], plan.seq, plan.ui, plan.t0, plan.v["vdd"] / 2, plan.first,
                     plan.count)
    dcd_vip = measure.dcd(ei["crossing_times"], ei["crossing_dirs"], plan.ui) if not ei["closed"] else None
    ind, ind_detail = _ngspice_figures(plan, folders, per, win)
    ind["static_current"] = max(static_ind.values())
    outputs = {o: dict(height=p["height"], width=p["width"], errors=p["errors"],
                       decision_errors=p["eye"]["decision_errors"], missing_crossings=p["eye"]["missing"],
                       extra_crossings=p["eye"]["extra"], latency=p["latency"], eye_centre=p["eye"]["centre"],
                       eye_width_raw=p["eye"]["width_raw"], eye_height_raw=p["eye"]["height_raw"],
                       mean=p["mean"], dc_level=p["dc_level"], dcd_nominal=p["dcd"], window=p["window"])
               for o, p in per.items()}
    res = dict(
        figures=figs | dict(energy=en["per_bit"], static_current=static["value"],
                            overstress=os_["worst"]["value"]),
        independent=ind,
        detail=dict(
            outputs=outputs, worst=where, bit_errors=sum(p["errors"] for p in per.values()),
            bits_judged=plan.count, independent_bit_errors=sum(x["errors"] for x in ind_detail["independent_outputs"].values()),
            overstress_worst=os_["worst"], overstress_table=os_["table"],
            dcd_vip=dcd_vip, latency_vip=ei["latency"], energy_per_pin=en["pins"], window=list(win),
            static_per_state=static["per_state"], static_state=static["state"],
            static_levels=levels, independent_static_per_state=static_ind, **ind_detail),
        run=dict(command=COMMAND, commit=run_commit, folders=[rel(folders[x]) for x in RUN_PARTS],
                 netlist=label, corner=corner, seed=SEED, max_step=spec.max_step, stop=plan.stop,
                 ui=plan.ui, t0=plan.t0, vth=plan.vth, bits=spec.bits, lead_bits=spec.lead_bits,
                 tail_bits=TAIL),
    )
    for k in FIGURES:
        for part in ("figures", "independent"):
            if not np.isfinite(res[part][k]):
                raise BenchError(f"{part} {k} is not a number: {res[part][k]}")
    # as written and read back: the check compares a report file with this
    return json.loads(json.dumps(res)), per, raw


def run_bench(dut_text: str, devices: list[dict], corner: str = "typical", label: str = "schematic",
              out_dir: Path | str | None = None, name: str | None = None) -> dict:
    """Render and run the PRBS transient and the two operating points of `dut_text` (a .subckt of
    the block; `devices` its MOS devices with nets named inside it), measure every figure in
    Python and by ngspice, write results.json (and eye.png) in out_dir, and return the results.
    `label` is the netlist (schematic or extracted); `name` (default: the label) names the run's
    folders, so that a case's run never overwrites the sign-off run of the same netlist."""
    spec = specmod.load()
    name = name or label
    out = Path(out_dir) if out_dir else OUT / name / corner
    out.mkdir(parents=True, exist_ok=True)
    res_file = out / "results.json"
    res_file.unlink(missing_ok=True)      # a failed run must not leave an older result behind
    plan = Plan(spec, corner, dut_text, devices)
    sim = f"bench/{name}/{corner}"
    folders = {x: ngspice.SIM / sim / x for x in RUN_PARTS}
    _run_statics(plan, sim)                              # fast, and a lost latch stops here
    ngspice.run(prbs_deck(plan), f"{sim}/prbs")
    # the post pass measures each output again by ngspice at the Python eye's sample times
    per = output_measures(plan, ngspice.Raw(folders["prbs"] / "out.raw"))
    ngspice.run(post_deck(POST_RAW, post_inputs(plan, per), tuple(per[plan.outputs[0]]["window"])),
                f"{sim}/post", raw=False)
    res, per, raw = report_of(plan, folders, label, corner, plan.commit)
    plot_eye(raw, plan, per, out / "eye.png", label, corner)
    tmp = out / "results.json.tmp"
    tmp.write_text(json.dumps(res, indent=1) + "\n")
    os.replace(tmp, res_file)
    return res


def plot_eye(raw, plan: Plan, per: dict, path: Path, label: str, corner: str) -> None:
    """Each output folded over two UI around its eye's sample point, with the mid-level, one
    panel per output (the row's figure is the worst of them)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ui, t = plan.ui, raw.t
    fig, axes = plt.subplots(len(per), 1, figsize=(6, 3.2 * len(per)), dpi=110, sharex=True, squeeze=False)
    for ax, (o, p) in zip(axes[:, 0], per.items()):
        a, b = p["window"]
        m = (t >= a) & (t <= b)
        x = np.mod(t[m] - (a + p["eye"]["centre"]) + ui, 2 * ui)
        y = raw[f"v({o})"][m].copy()
        brk = np.nonzero(np.diff(x) < 0)[0] + 1          # break the line where it wraps
        x, y = np.insert(x, brk, np.nan), np.insert(y, brk, np.nan)
        ax.plot(x / ui, y, lw=0.6, color="tab:blue")
        ax.axhline(plan.vth, color="grey", lw=0.8, ls="--")
        ax.axvline(1.0, color="tab:red", lw=0.8)
        ax.set_ylabel(f"v({o}) (V)")
        bits = "complement" if plan.spec.outputs[o] else "data"
        ax.set_title(f"{plan.spec.block} {label} {corner}, {o} ({bits}): eye {p['width']:.3f} UI, "
                     f"{p['height'] * 1e3:.0f} mV, {p['errors']} errors", fontsize=9)
    axes[-1, 0].set_xlabel("time (UI), sample point at 1")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def dut_devices(text: str) -> list[dict]:
    """The MOS devices of a DUT netlist with their nets as named inside the block: an extracted
    netlist (verification/pex.py's wrapper of the kpex subckt) or a schematic one."""
    spec = specmod.load()
    if re.search(rf"(?im)^\.subckt\s+{spec.block}_kpex\s", text):
        from verification import pex
        devs = pex.devices(text, spec.block, spec.ports)
    else:
        devs = netlist.devices(text)
    if not devs:
        raise BenchError("the DUT netlist has no MOS device")
    return devs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nss.bench", description=__doc__.split("\n")[0])
    ap.add_argument("--dut", help="ngspice file holding the block's .subckt (default: the schematic)")
    ap.add_argument("--label", help="netlist label (default: schematic, or the file's stem)")
    ap.add_argument("--name", help="names the run's folders build/bench/NAME and build/sim/bench/NAME "
                                   "(default: the label)")
    ap.add_argument("--corner", default="typical")
    a = ap.parse_args(argv)
    try:
        if a.dut:
            p = Path(a.dut)
            if not p.is_file():
                raise BenchError(f"{p}: DUT netlist not found")
            text, label = p.read_text(), a.label or p.stem
        else:
            text, label = netlist.render("spice"), a.label or "schematic"
        name = a.name or label
        if not re.fullmatch(r"[\w.-]+", name):
            raise BenchError(f"--name {name!r}: use letters, digits, '_', '.' or '-' (it names folders)")
        res = run_bench(text, dut_devices(text), a.corner, label, name=name)
    except (BenchError, ngspice.SimError, measure.MeasureError, specmod.SpecError, netlist.NetlistError,
            jinja2.TemplateError, OSError, KeyError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for k in FIGURES:
        at = res["detail"]["worst"].get(k)
        print(f"{k:15s} {res['figures'][k]:.6g}  (ngspice: {res['independent'][k]:.6g})"
              + (f"  [{at}]" if at else ""))
    for o, p in res["detail"]["outputs"].items():
        print(f"  {o}: eye {p['height'] * 1e3:.1f} mV, {p['width']:.3f} UI, {p['errors']} errors, "
              f"mean {p['mean']:.4f} V (dc level {p['dc_level'] * 100:.2f} %)")
    print(f"worst overstress: {res['detail']['overstress_worst']}")
    print(f"written: {(OUT / name / a.corner / 'results.json').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
