"""The spec check: every row of the specification against the bench reports, and the unmet list.

usage: python -m nss.check [--report NETLIST=results.json ...] [--raw NETLIST=out.raw ...]
                           [--gds ls_b.gds] [--extraction ls_b_extracted.spice] [--unmet spec/unmet.yaml]
       python -m nss.check --unmet-only          print the unmet list and nothing else

For each netlist and corner that the specification's `checks` names (schematic and extracted, at
typical), the check reads the bench's report (results.json) and the run it came from: the PRBS raw
file given (<run>/prbs/out.raw), its deck and ngspice log beside it, the two operating points'
raw files and logs in <run>/op_vip_high and <run>/op_vip_low, and the post pass's deck and log in
<run>/post. It:
  1. fails on a missing or garbled report, raw file or deck, a missing figure or one that is not a
     number;
  2. makes the run's report again from the run's files alone, with the bench's own code
     (bench.report_of) under the specification's conditions (never the report's): every output's
     eye, bit errors and DC level (each output against the bits it carries) and the rows they
     make, the energy, the overstress (the devices of the DUT that the deck ran), the static
     current (the operating points), and ngspice's own measure of each from the runs' logs; and
     fails unless the report says the same in every field (a report must be its run's);
  3. fails unless the run is the specification's (the report's stated timing and levels, the raw
     file's rails and input edges, the deck's corner sections, temperature, step, stop and seed;
     every deck of the run is the bench's own rendering under the specification, and each raw
     file and log carries its deck's title, which holds a hash of the deck's other lines), the DUT
     that the deck ran is its netlist's now (the schematic: what the template renders; the
     extracted netlist: the extraction file, which is kpex's output beside it as
     verification/pex.py finishes it and names by content the layout whose area is judged and the
     kpex CDL that renders now), the report names the command and folders that ran, and its
     commit is the one each raw file carries in its title and a commit of this repository;
  4. fails unless each figure agrees with ngspice's own measure of it (the report's 'independent'
     part) within AGREE: tight enough to catch a factor of 2, a swapped edge or sense, min for max;
  5. judges each re-made figure against its limit: value, margin, pass or fail, and the run that
     made it (its folder and commit as the raw files give them).
The rows the design brief states for 'the output' (rate, both eyes, DC level) are judged on every
output of the block, the worst output being the row's figure and named in the verdict.
The area row is the layout's prBoundary. A row that misses fails the check unless the unmet list
holds it for that netlist and corner; a listed row that passes fails too (take it off the list); a
row without a figure fails unless an unmet `not_built` item names it. The unmet list is printed
last, always.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from nss import bench, measure, ngspice
from nss.gitinfo import commit
from nss import spec as specmod

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "spec" / "unmet.yaml"
GDS = ROOT / "build" / "layout" / "ls_b.gds"
EXTRACTION = ROOT / "build" / "pex" / "ls_b" / "ls_b_extracted.spice"
OUT = ROOT / "build" / "check"
BENCH_FIGURES = bench.FIGURES
# (absolute, relative) agreement allowed between a figure and ngspice's own measure of it. The DC
# level's 1e-4 is five times the largest disagreement seen (2e-5), and under the dc_level^2 by
# which a ratio taken to the mean instead of the mid-level differs (2.4e-4 at 1.56 %)
AGREE = {"data_rate": (0.0, 0.0), "eye_vertical": (2e-3, 0.0), "eye_horizontal": (2e-3, 0.0),
         "energy": (0.0, 5e-3), "static_current": (0.0, 5e-3), "overstress": (2e-3, 0.0),
         "dc_level": (1e-4, 0.0)}
# the floor under which a re-measured figure counts as the report's own (same code, same data)
SAME = {"data_rate": 0.0, "eye_vertical": 1e-9, "eye_horizontal": 1e-9, "energy": 1e-24, "dc_level": 1e-9,
        "overstress": 1e-9, "static_current": 1e-15}
UNITS = {"data_rate": (1e9, "Gb/s"), "eye_vertical": (1e-3, "mV"), "eye_horizontal": (1, "UI"),
         "energy": (1e-15, "fJ/bit"), "static_current": (1e-6, "uA"), "overstress": (1, "V"),
         "dc_level": (1e-2, "%"), "area": (1e-12, "um2"), "dcd": (1e-2, "%UI")}


class CheckError(RuntimeError):
    """An input the check cannot use; the message names it."""


def fmt(row: str, v) -> str:
    if v is None:
        return "-"
    f, u = UNITS[row]
    return f"{v / f:.4g} {u}"


def load_unmet(path: Path | str = UNMET, spec=None) -> dict:
    """{'rows': {(row, netlist, corner): entry}, 'not_built': [entries]}; a malformed file fails."""
    path = Path(path)
    d = specmod.read_yaml(path, "the unmet list (missing)", CheckError)
    if not isinstance(d, dict) or set(d) != {"rows", "not_built"}:
        raise CheckError(f"{path}: needs exactly the keys 'rows' and 'not_built'")
    spec = spec or specmod.load()
    rows_known, held = set(spec.rows), set(spec.checks)
    rows = {}
    for e in d["rows"] or []:
        if not isinstance(e, dict) or set(e) != {"row", "netlist", "corner", "best", "reason", "attempts"}:
            raise CheckError(f"{path}: a row entry needs row, netlist, corner, best, reason, attempts: {e}")
        if e["row"] not in rows_known:
            raise CheckError(f"{path}: unknown row '{e['row']}'")
        if (e["netlist"], e["corner"]) not in held:
            raise CheckError(f"{path}: row '{e['row']}' listed for {e['netlist']} at {e['corner']}, "
                             f"which the check does not hold (it holds {sorted(held)})")
        rows[(e["row"], e["netlist"], e["corner"])] = e
    nb = []
    for e in d["not_built"] or []:
        if not isinstance(e, dict) or not e.get("item") or set(e) - {"item", "rows"}:
            raise CheckError(f"{path}: a not_built entry needs 'item' (and optional 'rows'): {e}")
        for r in e.get("rows") or []:
            if r not in rows_known:
                raise CheckError(f"{path}: not_built item '{e['item']}' names unknown row '{r}'")
        nb.append(e)
    return dict(rows=rows, not_built=nb)


def load_report(path: Path, netlist: str, corner: str) -> dict:
    if not path.is_file():
        raise CheckError(f"{path}: the {netlist} bench report at {corner} is missing (run the bench)")
    try:
        r = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise CheckError(f"{path}: garbled report: {e}") from None
    try:
        for part in ("figures", "independent"):
            for k in BENCH_FIGURES:
                v = r[part][k]
                if not isinstance(v, (int, float)) or not math.isfinite(v):
                    raise CheckError(f"{path}: {part} {k} is not a number: {v!r}")
        run = r["run"]
        for k in ("ui", "t0", "vth", "bits", "lead_bits", "tail_bits", "max_step", "stop"):
            if isinstance(run[k], bool) or not isinstance(run[k], (int, float)) or not math.isfinite(run[k]):
                raise CheckError(f"{path}: run.{k} is not a number: {run[k]!r}")
        if not isinstance(run["commit"], str) or not run["commit"]:
            raise CheckError(f"{path}: the report does not name the commit of its run")
        if not isinstance(run["folders"], list) or not all(isinstance(f, str) for f in run["folders"]):
            raise CheckError(f"{path}: garbled report: run folders {run['folders']!r}")
        win = [float(x) for x in r["detail"]["window"]]
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"{path}: garbled report: missing or bad {e}") from None
    if run.get("netlist") != netlist or run.get("corner") != corner:
        raise CheckError(f"{path}: report of {run.get('netlist')} at {run.get('corner')}, "
                         f"expected {netlist} at {corner}")
    if len(win) != 2:
        raise CheckError(f"{path}: garbled report: window {win}")
    return r


RUN_PARTS = bench.RUN_PARTS
# the raw file's supplies and the source's edges against the specification's conditions
SUPPLY_TOL = 1e-6          # V: the rails are ideal DC sources
EDGE_TOL = 0.1e-12         # s: the ideal source crosses its mid-level at t0 + k UI


def text_of(path: Path, what: str) -> str:
    """A text input of the check; one that cannot be read as text stops the check, naming it."""
    try:
        return Path(path).read_text()
    except UnicodeDecodeError as e:
        raise CheckError(f"{path}: {what} is not text ({e.reason} at byte {e.start})") from None
    except OSError as e:
        raise CheckError(f"{path}: {what} cannot be read ({e.strerror})") from None


def run_folders(raw_path: Path) -> dict:
    """The folders of the run whose PRBS raw file is `raw_path` (<run>/prbs/out.raw): the
    operating points, the transient and the post pass are its siblings."""
    run = Path(raw_path).resolve().parent.parent
    return {x: run / x for x in RUN_PARTS}


def _raw(path: Path) -> ngspice.Raw:
    try:
        return ngspice.Raw(path)
    except ngspice.SimError as e:
        raise CheckError(str(e)) from None


def _commit_of(raw: ngspice.Raw, path: Path) -> str:
    m = bench.TITLE_COMMIT.search(raw.title)
    if not m:
        raise CheckError(f"{path}: its title names no commit ({raw.title!r}): not a run of this bench")
    return m.group(1).strip()


def remeasure(raw_path: Path, cond, netlist: str) -> tuple[dict, dict, dict]:
    """The run's report made again from its files alone (bench.report_of: the raw files, ngspice's
    logs, the deck's DUT) under the specification's conditions `cond` (bench.Conditions): every
    output's eye and DC level and the rows they make (worst output), the energy and the
    overstress from the PRBS raw file (the devices of the DUT that its deck ran), the static
    current from the two operating points, and ngspice's own measure of each. Returns (the
    report, {output: measures}, the run: its folders, the commit of each raw file, its deck and
    PRBS raw file)."""
    raw_path = Path(raw_path)
    if raw_path.name != "out.raw" or raw_path.parent.name != "prbs":
        raise CheckError(f"{raw_path}: the PRBS raw file of a bench run is <run>/prbs/out.raw "
                         f"(its siblings are the run's other parts)")
    raw = _raw(raw_path)
    folders = run_folders(raw_path)
    deck_path = raw_path.parent / "deck.cir"
    if not deck_path.is_file():
        raise CheckError(f"{deck_path}: the deck of the PRBS run is missing: the devices it held are unknown")
    deck = text_of(deck_path, "the PRBS run's deck")
    try:
        dut = bench.dut_of_deck(deck)
        plan = bench.Plan(cond.spec, cond.corner, dut, bench.dut_devices(dut))
        commits = {bench.rel(raw_path): _commit_of(raw, raw_path)}
        titles = {"prbs": raw.title}
        for state in bench.STATES:
            op_path = folders[f"op_{state}"] / "out.raw"
            op = _raw(op_path)
            commits[bench.rel(op_path)] = _commit_of(op, op_path)
            titles[f"op_{state}"] = op.title
        plan.commit = commits[bench.rel(raw_path)]         # the run's, for its decks made again
        again, per, _ = bench.report_of(plan, folders, netlist, cond.corner, plan.commit)
    except (ngspice.SimError, measure.MeasureError, bench.BenchError) as err:
        raise CheckError(f"{raw_path}: {err}") from None
    return again, per, dict(folders=folders, commits=commits, titles=titles, deck=deck, raw=raw, plan=plan)


# the report's fields that a check of its own judges, with its own message: the rest are compared
# by report_problems
OWN_MESSAGE = tuple(f"figures.{k}" for k in bench.FIGURES) + (
    "run.commit", "run.folders", "run.ui", "run.t0", "run.vth", "run.bits", "run.lead_bits", "run.tail_bits",
    "run.command", "run.seed", "run.max_step", "run.stop",
    "detail.outputs.*.height", "detail.outputs.*.width", "detail.outputs.*.dc_level")


def differences(mine, theirs, path: str = "") -> list[tuple[str, object, object]]:
    """(path, mine, theirs) wherever two reports differ: a key or an item missing on one side, a
    number off by more than 1e-12 of itself (both are the same code's result on the same files),
    any other value not equal."""
    if isinstance(mine, dict) and isinstance(theirs, dict):
        out = []
        for k in list(mine) + [k for k in theirs if k not in mine]:
            p = f"{path}.{k}" if path else str(k)
            if k not in mine or k not in theirs:
                out.append((p, mine.get(k, "(missing)"), theirs.get(k, "(missing)")))
            else:
                out += differences(mine[k], theirs[k], p)
        return out
    if isinstance(mine, list) and isinstance(theirs, list):
        if len(mine) != len(theirs):
            return [(path, f"{len(mine)} items", f"{len(theirs)} items")]
        return [d for i, (a, b) in enumerate(zip(mine, theirs)) for d in differences(a, b, f"{path}[{i}]")]
    num = (int, float)
    if isinstance(mine, num) and isinstance(theirs, num) and not isinstance(mine, bool) \
            and not isinstance(theirs, bool):
        if mine == theirs or (math.isnan(mine) and math.isnan(theirs)) or \
                abs(mine - theirs) <= 1e-12 * max(abs(mine), abs(theirs)):
            return []
        return [(path, mine, theirs)]
    return [] if mine == theirs and type(mine) is type(theirs) else [(path, mine, theirs)]


def report_problems(netlist: str, rep: dict, again: dict) -> list[str]:
    """Every field of the report against the report that its run's files give (remeasure), but
    those with a message of their own (OWN_MESSAGE): a report is its run's in every field."""
    from fnmatch import fnmatchcase
    out = []
    for path, a, b in differences(rep, again):
        if not any(fnmatchcase(path, pat) or fnmatchcase(path, pat + "[*") or fnmatchcase(path, pat + ".*")
                   for pat in OWN_MESSAGE):
            out.append(f"{netlist}: {path} in the report ({a!r}) is not what its run's files give ({b!r})")
    return out


def folders_match(named: list, read: list) -> bool:
    """The folders a report names are the folders read, part by part: an absolute name is the
    folder itself; a relative one is relative to the repository that made the run (this one, or a
    clone elsewhere), so the folder read must end with it."""
    if len(named) != len(read):
        return False
    for n, f in zip(named, read):
        n, f = Path(n), Path(f).resolve()
        if n.is_absolute():
            if n.resolve() != f:
                return False
        elif ".." in n.parts or f.parts[-len(n.parts):] != n.parts:
            return False
    return True


def condition_problems(netlist: str, rep: dict, cond, run: dict, extraction: Path, gds: Path) -> list[str]:
    """The report bound to its run and to the specification: its stated conditions are the
    specification's, the raw file's rails and input edges are those conditions, the deck ran the
    specification's corner and the DUT of its netlist (dut_problems), its folders are the ones
    read and its commit is the raw files'."""
    out, r = [], rep["run"]
    want = dict(ui=cond.ui, t0=cond.t0, vth=cond.vth, bits=cond.count, lead_bits=cond.first, tail_bits=cond.tail)
    for k, v in want.items():
        if abs(float(r[k]) - v) > 1e-9 * abs(v):
            out.append(f"{netlist}: the report's run.{k} = {float(r[k]):.6g} is not the specification's {v:.6g} "
                       f"(the conditions come from the specification)")
    for k, v in (("command", bench.COMMAND), ("seed", bench.SEED)):
        if r.get(k) != v:
            out.append(f"{netlist}: the report's run.{k} = {r.get(k)!r} is not the bench's {v!r}")
    for k, v in (("max_step", cond.spec.max_step), ("stop", cond.stop)):
        if abs(float(r[k]) - v) > 1e-9 * v:
            out.append(f"{netlist}: the report's run.{k} = {float(r[k]):.6g} is not the specification's {v:.6g}")
    # the transient the deck ran: its step, stop and seed are the specification's and the bench's
    m = re.search(r"(?mi)^\s*tran\s+(\S+)\s+(\S+)", run["deck"])
    seed = re.findall(r"(?mi)^\s*setseed\s+(\S+)", run["deck"])
    try:
        step, stop = (ngspice.spice_number(m.group(1)), ngspice.spice_number(m.group(2))) if m else (None, None)
    except ValueError:
        step = stop = None
    if step is None or abs(step - cond.spec.max_step) > 1e-9 * cond.spec.max_step \
            or abs(stop - cond.stop) > 1e-9 * cond.stop or seed != [str(bench.SEED)]:
        out.append(f"{netlist}: the deck's transient ({m.group(0) if m else 'none'}, setseed {seed}) is not "
                   f"the specification's step {cond.spec.max_step:g} s and stop {cond.stop:g} s with seed {bench.SEED}")
    out += dut_problems(netlist, bench.dut_of_deck(run["deck"]), extraction, gds)
    raw = run["raw"]
    for rail in ("vdd", "vddh"):
        dev = float(np.max(np.abs(raw[f"v({rail})"] - cond.v[rail])))
        if dev > SUPPLY_TOL:
            out.append(f"{netlist}: v({rail}) in the raw file departs {dev:.4g} V from the specification's "
                       f"{cond.v[rail]:.4g} V")
    try:
        e = measure.eye(raw.t, raw["v(din)"], cond.seq, cond.ui, cond.t0, cond.v["vdrv"] / 2, cond.first, cond.count)
    except (ngspice.SimError, measure.MeasureError) as err:
        raise CheckError(f"{netlist}: the raw file's input source: {err}") from None
    if e["errors"] or not abs(e["latency"]) <= EDGE_TOL:
        out.append(f"{netlist}: the raw file's input v(din) is not the specification's pattern at its rate "
                   f"({e['errors']} bit error(s), edges {e['latency'] * 1e12:.3g} ps off)")
    c = cond.c
    # ngspice reads its lines in any case: so do these
    for what, pat, v in (("cornerMOSlv section", r"(?mi)^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)", c["mos_lv"]),
                         ("cornerCAP section", r"(?mi)^\s*\.lib\s+\S*cornerCAP\.lib\s+(\S+)", c["cap"]),
                         ("cornerDIO section", r"(?mi)^\s*\.lib\s+\S*cornerDIO\.lib\s+(\S+)", c["dio"]),
                         ("temperature", r"(?mi)^\s*\.temp\s+(\S+)", bench._g(c["temp"]))):
        got = re.findall(pat, run["deck"])
        if got != [str(v)]:
            out.append(f"{netlist}: the deck's {what} is {got or 'missing'}, the specification's corner "
                       f"'{cond.corner}' says {v}")
    if not folders_match(r["folders"], list(run["folders"].values())):
        out.append(f"{netlist}: the report names the run folders {r.get('folders')}, the check read "
                   f"{[bench.rel(f) for f in run['folders'].values()]}")
    for path, c_raw in run["commits"].items():
        if r["commit"] != c_raw:           # ngspice writes the title in lower case: so does commit()
            out.append(f"{netlist}: the report's commit {r['commit']} is not the commit of its run "
                       f"({c_raw}, in {path})")
    return out


def deck_problems(netlist: str, per: dict, run: dict) -> list[str]:
    """Each deck of the run is the bench's own rendering under the specification (the DUT the PRBS
    deck holds, the commit its raw file names), and each raw file and log was made by its deck:
    its title (the deck's first line, which carries a hash of the deck's other lines, bench.seal)
    is the deck's, as ngspice writes it (in lower case). The post pass's deck is held to the eye's
    sample times by bench.report_of already (the check stops there); here only its log's title."""
    plan, folders = run["plan"], run["folders"]
    want = {f"op_{st}": bench.static_deck(plan, high) for st, high in bench.STATES.items()}
    want["prbs"] = bench.prbs_deck(plan)
    want["post"] = bench.post_deck(bench.POST_RAW, bench.post_inputs(plan, per), tuple(per[plan.outputs[0]]["window"]))
    out = []
    for part, text in want.items():
        deck = folders[part] / "deck.cir"
        if part != "post":
            if not deck.is_file():
                raise CheckError(f"{deck}: the deck of the run's {part} part is missing: what ran is unknown")
            got = text_of(deck, f"the deck of the run's {part} part")
            if got != text:
                g, w = got.splitlines(), text.splitlines()
                n = next((i for i, (x, y) in enumerate(zip(g, w)) if x != y), min(len(g), len(w)))
                out.append(f"{netlist}: the deck {bench.rel(deck)} is not the bench's under the specification "
                           f"(line {n + 1}: {(g[n] if n < len(g) else '(end)')[:80]!r}; the bench writes "
                           f"{(w[n] if n < len(w) else '(end)')[:80]!r})")
        title = text.split("\n", 1)[0].strip().lower()
        log = text_of(folders[part] / "ngspice.log", f"the log of the run's {part} part")
        made = {"log": next((ln.split(":", 1)[1].strip().lower() for ln in log.splitlines()
                             if ln.startswith("Circuit:")), None)}
        if part in run["titles"]:
            made["raw file"] = run["titles"][part].strip().lower()
        for what, t in made.items():
            if t != title:
                out.append(f"{netlist}: the {what} of {bench.rel(folders[part])} was not made by its deck "
                           f"(its title {t!r}, the deck's {title!r})")
    return out


def commit_problems(netlist: str, commits: dict) -> list[str]:
    """The commit each raw file names is a commit of this repository (its hash part, before a
    '+uncommitted changes' mark): a report's run must be one the repository can show."""
    out = []
    for path, c in commits.items():
        h = c.split("+", 1)[0].strip()
        if not known_commit(h):
            out.append(f"{netlist}: the commit {c} that {path} names is not a commit of this repository")
    return out


def known_commit(h: str) -> bool:
    import subprocess
    if not re.fullmatch(r"[0-9a-f]{7,40}", h):
        return False
    try:
        p = subprocess.run(["git", "cat-file", "-e", f"{h}^{{commit}}"], cwd=ROOT, capture_output=True,
                           stdin=subprocess.DEVNULL)
    except OSError as e:
        raise CheckError(f"git cannot run ({e}): the run's commit cannot be checked") from None
    return p.returncode == 0


def dut_problems(netlist: str, dut: str, extraction: Path, gds: Path) -> list[str]:
    """The DUT that a run's deck ran is its netlist's, now: for the schematic, what the template
    renders now; for the extracted netlist, the extraction file itself, made from the layout whose
    area the check judges, its kpex LVS matched to the kpex CDL that renders now."""
    from nss import netlist as netmod
    if netlist == "schematic":
        if dut.strip() != netmod.render("spice").strip():
            return [f"{netlist}: the DUT that its deck ran is not the schematic that nss/netlist.py renders "
                    f"now (a run of an older sizing, or of another netlist)"]
        return []
    if netlist != "extracted":
        raise CheckError(f"no rule binds a run of the '{netlist}' netlist to its DUT")
    from verification import pex
    extraction = Path(extraction)
    if not extraction.is_file():
        raise CheckError(f"{extraction}: the extraction is missing (run `make pex`): the extracted run "
                         f"cannot be bound to the layout")
    text, out = text_of(extraction, "the extraction"), []
    if dut.strip() != text.strip():
        out.append(f"{netlist}: the DUT that its deck ran is not the extraction {bench.rel(extraction)} "
                   f"(a run of an older extraction, or of another netlist)")
    out += kpex_problems(netlist, extraction, text)
    src = pex.sources(text)
    for what, want, name in (("gds", pex.sha256(gds), f"the layout {bench.rel(gds)}"),
                             ("cdl", hashlib.sha256(netmod.render("pex").encode()).hexdigest(),
                              "the kpex CDL that nss/netlist.py renders now")):
        if src[what] != want:
            out.append(f"{netlist}: the extraction {bench.rel(extraction)} is "
                       + (f"of {what.upper()} sha256 {src[what][:12]}..., not of {name}" if src[what]
                          else f"not bound to its {what.upper()} (no source line): it cannot be shown to be "
                               f"of {name}"))
    return out


def kpex_problems(netlist: str, extraction: Path, text: str) -> list[str]:
    """The extraction file is verification/pex.py's finishing of the netlist that kpex wrote beside
    it (its run folder's kpex/ output), whose own LVS log says the netlists match: an edited or
    hand-made 'extraction' (parasitics removed, a schematic under copied source lines) fails."""
    from nss import netlist as netmod
    from verification import pex
    spec = specmod.load()
    top = spec.block
    sub = extraction.parent / "kpex" / f"{top}__{top}"
    kpex_out, lvs_log = sub / f"{top}_k25d_pex_netlist.spice", sub / f"{top}_lvs.log"
    for f in (kpex_out, lvs_log):
        if not f.is_file():
            return [f"{netlist}: the extraction {bench.rel(extraction)} has no kpex output beside it "
                    f"({bench.rel(f)} is missing): it cannot be shown to be an extraction"]
    lt = text_of(lvs_log, "kpex's LVS log")
    if pex.MATCH_LINE not in lt or "Netlists don't match" in lt:
        return [f"{netlist}: kpex's own LVS ({bench.rel(lvs_log)}) does not say the netlists match"]
    try:
        body = pex.finish(text_of(kpex_out, "kpex's netlist"), top, spec.ports, netmod.render("pex"))[0]
    except SystemExit as e:
        return [f"{netlist}: kpex's output {bench.rel(kpex_out)} cannot be finished as an extraction: {e}"]
    parts = text.split("\n", 2)
    if len(parts) < 3 or parts[2].strip() != body.strip():
        return [f"{netlist}: the extraction {bench.rel(extraction)} is not the finishing of kpex's output "
                f"{bench.rel(kpex_out)} (edited, or made by hand)"]
    return []


def output_problems(netlist: str, rep: dict, per: dict, raw: Path) -> list[str]:
    """Each output's eye and level in the report against the raw file's, and against ngspice's
    own measure of that output: a report must hold every output, not only the worst one."""
    out = []
    try:
        mine, theirs = rep["detail"]["outputs"], rep["detail"]["independent_outputs"]
        for o, p in per.items():
            for k, row in (("height", "eye_vertical"), ("width", "eye_horizontal"), ("dc_level", "dc_level")):
                if abs(float(mine[o][k]) - p[k]) > 1e-9 * abs(p[k]) + SAME[row]:
                    out.append(f"{netlist}: {o} {k} in the report ({float(mine[o][k]):.6g}) is not what its raw "
                               f"file {raw} gives ({p[k]:.6g})")
                if not agrees(p[k], float(theirs[o][k]), row):
                    out.append(f"{netlist}: {o} {k} {fmt(row, p[k])} disagrees with ngspice's own measure "
                               f"{fmt(row, float(theirs[o][k]))}")
            if int(mine[o]["errors"]) != p["errors"] or int(theirs[o]["errors"]) != p["errors"]:
                out.append(f"{netlist}: {o} has {p['errors']} bit error(s) in its raw file; the report says "
                           f"{mine[o]['errors']}, ngspice's own measure {theirs[o]['errors']}")
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"{netlist} report: no per-output figure {e} (the bench judges every output)") from None
    return out


def agrees(a: float, b: float, k: str) -> bool:
    ab, rel = AGREE[k]
    return abs(a - b) <= ab + rel * max(abs(a), abs(b))


def area_of(gds: Path) -> float:
    import klayout.db as db
    if not gds.is_file():
        raise CheckError(f"{gds}: layout missing (run `make layout`): the area row needs it")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise CheckError(f"{gds}: unreadable layout: {e}") from None
    top = ly.top_cells()
    if len(top) != 1:
        raise CheckError(f"{gds}: expected one top cell, found {len(top)}")
    box = top[0].dbbox_per_layer(ly.layer(189, 0))
    if box.empty():
        raise CheckError(f"{gds}: no prBoundary (189/0): the area row cannot be measured")
    return box.width() * box.height() * 1e-12


def judge(spec, values: dict, unmet: dict, where: dict | None = None) -> tuple[list[dict], list[str]]:
    """Rows x (netlist, corner): verdicts, and the failures that fail the check.
    values[(netlist, corner)][row] = figure or None (not measured); where[(netlist, corner)][row]
    names the output that sets a per-output row's figure (its worst), printed with the verdict."""
    where = where or {}
    built_out = {r for e in unmet["not_built"] for r in (e.get("rows") or [])}
    out, fails = [], []
    for rid, row in spec.rows.items():
        for key, vals in values.items():
            v = vals.get(rid)
            listed = unmet["rows"].get((rid,) + key)
            if v is None:
                verdict = "NOT BUILT" if rid in built_out else "FAIL: no figure"
                margin = None
            else:
                margin = row.margin(v, key[1])
                ok = margin >= 0
                verdict = ("FAIL: passes but is on the unmet list" if ok and listed else
                           "pass" if ok else "UNMET (listed)" if listed else "FAIL")
            at = where.get(key, {}).get(rid)
            at_text = f" at {at}" if at else ""
            lim = row.limit_text if key[1] == "typical" or row.limit_corners is None else row.limit_corners_text
            if verdict.startswith("FAIL"):
                fails.append(f"{rid} ({key[0]}, {key[1]}): {verdict}, value {fmt(rid, v)}{at_text}, "
                             f"limit {row.kind} {lim}")
            out.append(dict(row=rid, netlist=key[0], corner=key[1], value=v, margin=margin,
                            verdict=verdict, limit=f"{row.kind} {lim}", at=at))
    return out, fails


def unmet_lines(unmet: dict, judged: list[dict]) -> list[str]:
    lines = []
    for j in judged:
        if j["verdict"].startswith(("UNMET", "FAIL")) and j["value"] is not None:
            e = unmet["rows"].get((j["row"], j["netlist"], j["corner"]))
            why = f"best {e['best']}; {e['reason']}" if e else "not on the list: fails the check"
            at = f" at {j['at']}" if j.get("at") else ""
            lines.append(f"row {j['row']} ({j['netlist']}, {j['corner']}): {fmt(j['row'], j['value'])}{at} "
                         f"against {j['limit']}; {why}")
    lines += [f"not built: {e['item']}" for e in unmet["not_built"]]
    return lines


def print_unmet(lines: list[str]) -> None:
    print(f"\nUnmet list ({len(lines)} line(s); a release needs it empty):")
    for ln in lines:
        print(f"  - {ln}")


def run(reports: dict, raws: dict, gds: Path, unmet_path: Path, extraction: Path = EXTRACTION) -> int:
    (OUT / "spec_check.json").unlink(missing_ok=True)   # a check that stops leaves no older verdict
    spec = specmod.load()
    unmet = load_unmet(unmet_path, spec)
    area = area_of(gds)
    values, where, runs, problems = {}, {}, {}, []
    for netlist, corner in spec.checks:
        key = (netlist, corner)
        rep = load_report(Path(reports.get(netlist) or ROOT / "build" / "bench" / netlist / corner / "results.json"),
                          netlist, corner)
        raw = Path(raws.get(netlist) or ROOT / "build" / "sim" / "bench" / netlist / corner / "prbs" / "out.raw")
        cond = bench.Conditions(spec, corner)
        remade, per, ran = remeasure(raw, cond, netlist)
        again, at = remade["figures"], remade["detail"]["worst"]
        for k, v in again.items():
            if abs(v - rep["figures"][k]) > 1e-9 * abs(v) + SAME[k]:    # the same code on the same data
                problems.append(f"{netlist}: {k} in the report ({rep['figures'][k]:.6g}) is not what its raw "
                                f"files give ({v:.6g}; {bench.rel(raw)})")
        problems += output_problems(netlist, rep, per, raw)
        problems += report_problems(netlist, rep, remade)
        problems += condition_problems(netlist, rep, cond, ran, extraction, gds)
        problems += deck_problems(netlist, per, ran)
        problems += commit_problems(netlist, ran["commits"])
        for k in BENCH_FIGURES:
            a, b = rep["figures"][k], rep["independent"][k]
            if not agrees(a, b, k):
                problems.append(f"{netlist}: {k} {fmt(k, a)} disagrees with ngspice's own measure {fmt(k, b)}")
        # the table holds the re-made figures: what the raw files give, never a report's word
        values[key] = {k: again[k] for k in BENCH_FIGURES} | {"area": area, "dcd": None}
        where[key] = at
        commits = sorted(set(ran["commits"].values()))
        runs[key] = (f"{rep['run'].get('command')} in {bench.rel(ran['folders']['prbs'])}, commit "
                     f"{' / '.join(commits)} (from the raw files' titles)")
    judged, fails = judge(spec, values, unmet, where)
    print_table(spec, judged, values, runs, area)
    lines = unmet_lines(unmet, judged)
    write_outputs(judged, runs, lines, problems + fails)
    for p in problems + fails:
        print(f"FAIL: {p}")
    print_unmet(lines)
    if problems or fails:
        print(f"\nspec check: FAIL ({len(problems) + len(fails)} problem(s))")
        return 1
    print("\nspec check: pass (every row met, or listed on the unmet list)")
    return 0


def print_table(spec, judged, values, runs, area) -> None:
    keys = list(values)
    print(f"Spec check of {spec.block} (check run at commit {commit()})")
    head = f"{'row':16s} {'limit':14s}" + "".join(f" {k[0] + ' ' + k[1]:>40s}" for k in keys)
    print(head)
    by = {(j["row"], j["netlist"], j["corner"]): j for j in judged}
    for rid in spec.rows:
        cells = []
        for k in keys:
            j = by[(rid,) + k]
            m = "" if j["margin"] is None else f" ({fmt(rid, j['margin'])})"
            at = f" {j['at']}" if j.get("at") in spec.outputs else ""
            cells.append(f" {fmt(rid, j['value']) + at + m + ' ' + j['verdict'].split(':')[0]:>40s}")
        print(f"{rid:16s} {by[(rid,) + keys[0]]['limit']:14s}" + "".join(cells) + f"   brief: {spec.rows[rid].brief}")
    print("margins in brackets; positive passes; 'brief:' is the design brief's figure for the row. A row "
          "stated for 'the output' is judged on every output "
          f"({', '.join(spec.outputs)}); its figure is the worst output, named beside it")
    for k, r in runs.items():
        print(f"run {k[0]} {k[1]}: {r}")


def write_outputs(judged, runs, lines, fails) -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "spec_check.json").write_text(json.dumps(dict(
        commit=commit(), rows=judged, runs={f"{a} {b}": r for (a, b), r in runs.items()},
        unmet=lines, failures=fails), indent=1) + "\n")


def parse_pairs(items, what) -> dict:
    out = {}
    for it in items or []:
        if "=" not in it:
            raise CheckError(f"--{what} wants NETLIST=PATH, got {it!r}")
        k, v = it.split("=", 1)
        out[k] = v
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nss.check", description=__doc__.split("\n")[0])
    ap.add_argument("--report", action="append", help="NETLIST=results.json (default: build/bench/...)")
    ap.add_argument("--raw", action="append", help="NETLIST=out.raw (default: build/sim/bench/.../prbs)")
    ap.add_argument("--gds", default=str(GDS))
    ap.add_argument("--extraction", default=str(EXTRACTION),
                    help="the extracted netlist that the extracted run must have run (verification/pex.py's)")
    ap.add_argument("--unmet", default=str(UNMET))
    ap.add_argument("--unmet-only", action="store_true", help="print the unmet list from the last check")
    a = ap.parse_args(argv)
    try:
        if a.unmet_only:
            return print_last_unmet(Path(a.unmet))
        return run(parse_pairs(a.report, "report"), parse_pairs(a.raw, "raw"), Path(a.gds), Path(a.unmet),
                   Path(a.extraction))
    except Exception as e:                   # noqa: BLE001 (a crash must still fail clearly, with the list)
        if isinstance(e, (CheckError, specmod.SpecError)):
            print(f"error: {e}", file=sys.stderr)
        else:
            import traceback
            traceback.print_exc()
            print(f"error: the check crashed ({type(e).__name__}: {e}): no verdict", file=sys.stderr)
        try:                    # the list is printed last, always: here the committed one
            print("(the check could not run: the committed unmet list follows)")
            print_last_unmet(Path(a.unmet))
        except (CheckError, specmod.SpecError) as e2:
            print(f"error: the unmet list cannot be read either: {e2}", file=sys.stderr)
        return 1


def print_last_unmet(unmet_path: Path) -> int:
    """The unmet list as the last check wrote it; without a check run, the committed list alone
    (its rows part then cannot show rows that miss but are not listed: the check fails on those)."""
    last = OUT / "spec_check.json"
    if last.is_file():
        lines = json.loads(last.read_text())["unmet"]
    else:
        u = load_unmet(unmet_path)
        lines = [f"row {e['row']} ({e['netlist']}, {e['corner']}): best {e['best']}; {e['reason']}"
                 for e in u["rows"].values()] + [f"not built: {e['item']}" for e in u["not_built"]]
        print("(no check has run in this build: the committed list)")
    print_unmet(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
