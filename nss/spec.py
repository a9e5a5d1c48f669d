"""Load and validate spec/spec.yaml, the one specification of ls_b.

Every consumer (netlists, benches, spec check, layout, tests) goes through `load()`, so a malformed
file fails here once, with the row or key named: a missing row, a bad unit, an unknown key.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "spec.yaml"

# unit -> (dimension, factor to the base unit); 'Vdd' is resolved against the nominal Vdd
UNITS = {
    "V": ("voltage", 1.0), "mV": ("voltage", 1e-3), "Vdd": ("voltage", None),
    "Gb/s": ("rate", 1e9), "UI": ("ui", 1.0), "%UI": ("ui", 1e-2),
    "pJ/bit": ("energy", 1e-12), "fJ/bit": ("energy", 1e-15),
    "uA": ("current", 1e-6), "um2": ("area", 1e-12), "%": ("ratio", 1e-2),
    "fF": ("capacitance", 1e-15), "um": ("length", 1e-6), "ps": ("time", 1e-12),
    "degC": ("temperature", 1.0),
}
# every row of the design brief's table for B and the two further checks, with the limit's dimension
ROWS = {
    "data_rate": "rate", "eye_vertical": "voltage", "eye_horizontal": "ui", "energy": "energy",
    "static_current": "current", "dcd": "ui", "area": "area", "overstress": "voltage",
    "dc_level": "ratio",
}
TOP_KEYS = {"block", "source", "interface", "conditions", "corners", "checks", "load", "bench",
            "energy_boundary", "overstress", "rows"}
ROW_KEYS = {"id", "brief", "min", "max", "min_corners", "note", "mc_runs"}
CORNER_KEYS = {"mos_lv", "cap", "dio", "temperature", "vdd"}
PORT_DIRS = {"input", "output", "supply", "ground"}
PORT_KEYS = {"name", "dir", "what", "carries"}
# what an output carries: the sent bits, or their inverse
CARRIES = {"data": False, "complement": True}


class SpecError(ValueError):
    """A malformed specification; the message names the row or key."""


def quantity(text, where: str, vdd: float | None = None, dim: str | None = None) -> float:
    """'0.8 Vdd' -> 0.96 (base units); the unit must be known and, if `dim` is given, of that dimension."""
    m = re.fullmatch(r"\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([A-Za-z%]\S*)\s*", str(text))
    if not m:
        raise SpecError(f"{where}: '{text}' is not '<number> <unit>'")
    num, unit = float(m.group(1)), m.group(2)
    if unit not in UNITS:
        raise SpecError(f"{where}: unknown unit '{unit}' in '{text}' (known: {', '.join(UNITS)})")
    d, factor = UNITS[unit]
    if dim and d != dim:
        raise SpecError(f"{where}: '{text}' is a {d}, expected a {dim}")
    if factor is None:
        if vdd is None:
            raise SpecError(f"{where}: '{text}' is relative to Vdd but no Vdd is known")
        return float(f"{num * vdd:.12g}")
    return float(f"{num * factor:.12g}")     # 20 uA is 2e-05 A, not 1.9999999999999998e-05


@dataclass(frozen=True)
class Row:
    id: str
    brief: str
    kind: str            # 'min' or 'max'
    limit: float         # base units at the nominal Vdd
    limit_text: str
    limit_corners: float | None
    note: str
    limit_corners_text: str | None = None

    def limit_at(self, corner: str = "typical") -> float:
        """The limit at a corner: a row with a corner limit (0.5 UI for the horizontal eye) uses it
        at every corner but typical."""
        return self.limit_corners if (corner != "typical" and self.limit_corners is not None) else self.limit

    def margin(self, value: float, corner: str = "typical") -> float:
        """Signed margin in base units; >= 0 passes."""
        lim = self.limit_at(corner)
        return value - lim if self.kind == "min" else lim - value

    def passes(self, value: float, corner: str = "typical") -> bool:
        return self.margin(value, corner) >= 0


@dataclass(frozen=True)
class Spec:
    raw: dict
    block: str
    ports: tuple[str, ...]
    outputs: dict          # output port -> True where it carries the complement of the sent bits
    vdd: float
    vddh: float
    temperature: float
    rows: dict
    corners: dict
    checks: tuple
    c_mod: float
    rate: float
    bits: int
    lead_bits: int
    edge: float
    max_step: float

    def corner(self, name: str) -> dict:
        if name not in self.corners:
            raise SpecError(f"unknown corner '{name}' (the specification has: {', '.join(self.corners)})")
        return self.corners[name]


def _unknown(d: dict, allowed: set, where: str) -> None:
    extra = set(d) - allowed
    if extra:
        raise SpecError(f"{where}: unknown key(s) {', '.join(sorted(extra))}")


def _row(r: dict, vdd: float) -> Row:
    if not isinstance(r, dict) or not r.get("id"):
        raise SpecError(f"a row without an id: {r}")
    rid = r["id"]
    where = f"row '{rid}'"
    _unknown(r, ROW_KEYS, where)
    if rid not in ROWS:
        raise SpecError(f"{where}: not a row of the design brief (known: {', '.join(ROWS)})")
    if not r.get("brief"):
        raise SpecError(f"{where}: missing 'brief' (the brief's own words)")
    kinds = [k for k in ("min", "max") if k in r]
    if len(kinds) != 1:
        raise SpecError(f"{where}: needs exactly one of 'min' or 'max'")
    kind = kinds[0]
    limit = quantity(r[kind], f"{where} {kind}", vdd, ROWS[rid])
    lc = quantity(r["min_corners"], f"{where} min_corners", vdd, ROWS[rid]) if "min_corners" in r else None
    return Row(rid, r["brief"], kind, limit, str(r[kind]), lc, str(r.get("note", "")),
               str(r["min_corners"]) if "min_corners" in r else None)


def parse(d) -> Spec:
    if not isinstance(d, dict):
        raise SpecError("the specification is not a mapping")
    _unknown(d, TOP_KEYS, "top level")
    for key in TOP_KEYS - {"source", "energy_boundary"}:
        if key not in d:
            raise SpecError(f"top level: missing '{key}'")
    c = d["conditions"]
    _unknown(c, {"vdd", "vddh", "temperature"}, "conditions")
    vdd = quantity(c.get("vdd"), "conditions vdd", dim="voltage")
    vddh = quantity(c.get("vddh"), "conditions vddh", dim="voltage")
    temp = quantity(c.get("temperature"), "conditions temperature", dim="temperature")
    ports, outputs = [], {}
    for p in d["interface"].get("ports") or []:
        if not isinstance(p, dict) or not p.get("name") or p.get("dir") not in PORT_DIRS:
            raise SpecError(f"interface: port {p} needs a name and a dir in {sorted(PORT_DIRS)}")
        _unknown(p, PORT_KEYS, f"interface port '{p['name']}'")
        if p["dir"] == "output":
            if p.get("carries") not in CARRIES:
                raise SpecError(f"interface: output '{p['name']}' needs 'carries' in {sorted(CARRIES)}")
            outputs[p["name"]] = CARRIES[p["carries"]]
        elif "carries" in p:
            raise SpecError(f"interface: port '{p['name']}' is not an output but names what it carries")
        ports.append(p["name"])
    if len(set(ports)) != len(ports) or not ports:
        raise SpecError(f"interface: ports must be non-empty and unique: {ports}")
    if not outputs:
        raise SpecError("interface: no output port: there is nothing to judge")
    rows = {}
    for r in d["rows"] or []:
        row = _row(r, vdd)
        if row.id in rows:
            raise SpecError(f"row '{row.id}': given twice")
        rows[row.id] = row
    missing = [k for k in ROWS if k not in rows]
    if missing:
        raise SpecError(f"missing row(s): {', '.join(missing)}")
    corners = {}
    for name, cc in (d["corners"] or {}).items():
        _unknown(cc, CORNER_KEYS, f"corner '{name}'")
        if set(cc) != CORNER_KEYS:
            raise SpecError(f"corner '{name}': needs {', '.join(sorted(CORNER_KEYS))}")
        corners[name] = dict(cc, name=name,
                             temp=quantity(cc["temperature"], f"corner '{name}' temperature", dim="temperature"),
                             vdd_v=quantity(cc["vdd"], f"corner '{name}' vdd", dim="voltage"))
    checks = []
    for ch in d["checks"] or []:
        if ch.get("netlist") not in ("schematic", "extracted") or ch.get("corner") not in corners:
            raise SpecError(f"checks: {ch} needs netlist schematic|extracted and a known corner")
        checks.append((ch["netlist"], ch["corner"]))
    b = d["bench"]
    _unknown(b, {"rate", "pattern", "bits", "lead_bits", "edge", "max_step"}, "bench")
    if b.get("pattern") != "prbs7":
        raise SpecError(f"bench: pattern '{b.get('pattern')}' unknown (known: prbs7)")
    try:
        bits, lead = int(b["bits"]), int(b["lead_bits"])
    except (KeyError, TypeError, ValueError):
        raise SpecError("bench: bits and lead_bits must be integers") from None
    return Spec(
        raw=d, block=str(d["block"]), ports=tuple(ports), outputs=outputs, vdd=vdd, vddh=vddh, temperature=temp,
        rows=rows, corners=corners, checks=tuple(checks),
        c_mod=quantity(d["load"].get("c_mod"), "load c_mod", dim="capacitance"),
        rate=quantity(b.get("rate"), "bench rate", dim="rate"), bits=bits, lead_bits=lead,
        edge=quantity(b.get("edge"), "bench edge", dim="time"),
        max_step=quantity(b.get("max_step"), "bench max_step", dim="time"),
    )


def read_yaml(path: Path | str, what: str, error=SpecError):
    """The YAML file `path` (the specification, the unmet list): `error` names a missing or
    unparsable file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise error(f"{path}: not valid YAML: {e}") from None


def load(path: Path | str = SPEC_FILE) -> Spec:
    return parse(read_yaml(path, "specification file"))


def um(text, where="") -> float:
    """'16 um' -> 16.0 (micrometres, for sizes)."""
    return quantity(text, where or str(text), dim="length") * 1e6


if __name__ == "__main__":
    try:
        s = load(sys.argv[1] if len(sys.argv) > 1 else SPEC_FILE)
    except SpecError as e:
        sys.exit(f"error: {e}")
    print(f"{s.block}: {len(s.rows)} rows, ports {' '.join(s.ports)}, corners {', '.join(s.corners)}")
