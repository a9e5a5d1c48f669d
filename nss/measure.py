"""Measurements on waveforms (numpy arrays), one pure function per figure; each docstring is the
definition the benches and the spec check use. Nothing here runs a simulator.

Conventions: a waveform is (t, v) with t increasing; a crossing of v through a level is found by
linear interpolation between the two samples on either side; a current i given with a pin is the
current flowing from the source into the block's pin, so v * i > 0 is power the block draws.
"""
from __future__ import annotations

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made (too few samples, no edges, a window outside the run)."""


def crossings(t, v, vth):
    """Times and directions (+1 rising, -1 falling) where v crosses vth; a sample equal to vth
    counts as above it, so a waveform that only touches vth from above does not cross."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    s = v - vth
    up = s >= 0
    i = np.nonzero(up[:-1] != up[1:])[0]
    tc = t[i] + (t[i + 1] - t[i]) * s[i] / (s[i] - s[i + 1])
    return tc, np.where(up[i + 1], 1, -1)


def window_integral(t, y, a, b):
    """Integral of y dt over [a, b] (trapezoids, y interpolated linearly at a and b)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not (t[0] <= a < b <= t[-1]):
        raise MeasureError(f"window {a:.4g}..{b:.4g} s is not inside the run {t[0]:.4g}..{t[-1]:.4g} s")
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    return float(np.trapezoid(np.interp(tt, t, y), tt))


def eye(t, v, bits, ui, t0, vth, first=0, count=None):
    """The eye of v for the sent `bits`, folded on the bit grid.

    Bit k of `bits` is sent from t0 + k*ui (t0: the source's mid-level crossing), and the bits
    first .. first+count-1 are judged, with the edges that enter and leave them.
    * Edges: an input edge at t0 + k*ui wherever bits[k] != bits[k-1]. Each crossing of v
      through vth is put in the slot k nearest to (tc - t0 - L0) / ui, with L0 the median delay
      from each input edge to the next crossing of v in the same direction. A crossing in a slot
      with an input edge of its direction is matched (the first one); any other crossing is
      extra; an input edge with no matched crossing is missing.
    * Latency L: the median of the matched crossings' delays tc - (t0 + k*ui).
    * Horizontal eye (UI): 1 - (max - min of the crossing phases) / ui, each phase being
      tc - t0 - k*ui - L: taken against its own slot, the phases never wrap at a UI boundary.
    * Eye centre: the middle of the open interval between the latest phase and the earliest
      phase one UI later; bit k is sampled at t0 + k*ui + L + centre.
    * Vertical eye (V): the lowest sample over the sent ones minus the highest over the sent zeros.
    * Bit errors: the samples decided against vth that differ from the sent bits, plus one for
      each missing or extra crossing.
    * Closed: any bit error, or no open interval; then the horizontal eye is 0 and the vertical
      eye is at most 0, whatever the raw numbers (kept as width_raw, height_raw).
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    bits = np.asarray(bits, int)
    count = len(bits) - first if count is None else count
    if first < 1 or first + count > len(bits) or count < 2:
        raise MeasureError(f"judged bits {first}..{first + count - 1} must lie inside the sent "
                           f"{len(bits)} with at least one bit before them")
    lo, hi = first, first + count           # boundaries judged: lo .. hi (hi only if sent)
    ks = np.arange(lo, min(hi, len(bits) - 1) + 1)
    ks = ks[bits[ks] != bits[ks - 1]]
    if len(ks) < 2:
        raise MeasureError("the judged bits hold fewer than two edges: no eye to measure")
    te, de = t0 + ks * ui, np.where(bits[ks] == 1, 1, -1)
    tc_all, dc_all = crossings(t, v, vth)
    # latency estimate: each input edge to the next crossing of its own direction
    d0 = []
    for tk, dk in zip(te, de):
        j = np.nonzero((tc_all >= tk) & (dc_all == dk))[0]
        if len(j):
            d0.append(tc_all[j[0]] - tk)
    matched, extra, lat = {}, [], float("nan")
    edge_dir = dict(zip(ks.tolist(), de.tolist()))
    if d0:
        l0 = float(np.median(d0))
        slot = np.rint((tc_all - t0 - l0) / ui).astype(int)
        for tc, dc, k in zip(tc_all, dc_all, slot):
            if not lo <= k <= hi:
                continue                    # a crossing of bits outside the judged ones
            if edge_dir.get(k) == dc and k not in matched:
                matched[k] = tc
            else:
                extra.append((tc, int(dc), int(k)))
        if matched:
            lat = float(np.median([matched[k] - (t0 + k * ui) for k in matched]))
    missing = [int(k) for k in ks if k not in matched]
    # phases of every judged crossing against its slot and the latency
    ph = [matched[k] - t0 - k * ui - lat for k in matched] + [tc - t0 - k * ui - lat for tc, _, k in extra]
    if ph and np.isfinite(lat):
        pmin, pmax = min(ph), max(ph)
        width_raw = 1.0 - (pmax - pmin) / ui
        centre = (pmin + pmax + ui) / 2
    else:                                   # no crossing at all: sample mid-bit, eye closed
        width_raw, centre = -1.0, ui / 2
    lat_s = lat if np.isfinite(lat) else 0.0
    kb = np.arange(lo, hi)
    ts = t0 + kb * ui + lat_s + centre
    if ts[-1] > t[-1] or ts[0] < t[0]:
        raise MeasureError(f"the run ends at {t[-1]:.4g} s, before the last judged bit's sample "
                           f"at {ts[-1]:.4g} s: lengthen the tail")
    vs = np.interp(ts, t, v)
    sent = bits[kb]
    if not (sent == 1).any() or not (sent == 0).any():
        raise MeasureError("the judged bits need both ones and zeros")
    height_raw = float(vs[sent == 1].min() - vs[sent == 0].max())
    decision_errors = int(np.sum((vs > vth).astype(int) != sent))
    errors = decision_errors + len(missing) + len(extra)
    closed = errors > 0 or width_raw <= 0 or height_raw <= 0
    order = sorted(matched)
    return dict(
        width=0.0 if closed else float(width_raw), height=min(height_raw, 0.0) if closed else height_raw,
        width_raw=float(width_raw), height_raw=height_raw, closed=bool(closed),
        errors=errors, decision_errors=decision_errors, missing=missing,
        extra=[(float(a), b, c) for a, b, c in extra],
        latency=lat, centre=float(centre), bits_judged=int(count),
        edge_times=[float(t0 + k * ui) for k in order], crossing_times=[float(matched[k]) for k in order],
        crossing_dirs=[int(edge_dir[k]) for k in order],
        sample_times=ts.tolist(), sample_values=vs.tolist(), sent=sent.tolist())


def dcd(crossing_times, crossing_dirs, ui):
    """Duty-cycle distortion (UI, signed): the mean width of a one minus the mean width of a zero.

    A pulse runs from one crossing to the next; it is a one if it starts with a rising crossing.
    Its width counts as its excess over n * ui, n = its length rounded to whole bits (at least 1),
    so runs of several bits weigh like single bits.
    """
    tc, d = np.asarray(crossing_times, float), np.asarray(crossing_dirs, int)
    w = np.diff(tc)
    exc = w - np.maximum(1, np.rint(w / ui)) * ui
    one = d[:-1] > 0
    if not one.any() or one.all():
        raise MeasureError("DCD needs pulses of both polarities")
    return float((exc[one].mean() - exc[~one].mean()) / ui)


def energy_per_bit(t, pins, t_start, nbits, ui):
    """Energy per bit (J): the sum over the block's pins of the integral of v * i dt over
    [t_start, t_start + nbits * ui], divided by nbits. `pins` maps a pin to (v, i), i flowing from
    the source into the pin: power that the sources deliver into the block counts positive.
    Returns {'per_bit': J/bit, 'pins': {pin: J/bit}}."""
    if nbits < 1 or not pins:
        raise MeasureError("energy needs at least one bit and one pin")
    t_stop = t_start + nbits * ui
    per = {p: window_integral(t, np.asarray(v, float) * np.asarray(i, float), t_start, t_stop) / nbits
           for p, (v, i) in pins.items()}
    return dict(per_bit=float(sum(per.values())), pins=per)


def static_current(states):
    """Static current (A) from DC operating points: `states` maps a state name to {rail: current
    delivered by that rail's source into the block}. Per state, the sum over the rails of the
    current's magnitude (a rail that sinks current is not credited against one that sources it);
    the figure is the greatest state. Returns {'value', 'state', 'per_state'}."""
    if not states:
        raise MeasureError("static current needs at least one operating point")
    per = {s: float(sum(abs(i) for i in rails.values())) for s, rails in states.items()}
    worst = max(per, key=per.get)
    return dict(value=per[worst], state=worst, per_state=per)


def latch_state(vop, vom, vip_high, vth):
    """Check a DC operating point: vop above vth and vom below it when vip is high, the reverse
    when vip is low. Raise MeasureError otherwise: the DC path lost to the latch."""
    ok = (vop > vth > vom) if vip_high else (vom > vth > vop)
    if not ok:
        want = "high" if vip_high else "low"
        raise MeasureError(f"operating point with vip {want}: vop = {vop:.3f} V, vom = {vom:.3f} V "
                           f"(mid-level {vth:.3f} V): the latch holds the other state; the DC path "
                           f"lost to the latch")


PAIRS = ("gs", "gd", "ds", "gb", "db", "sb")


def overstress(node_waves, devices, pairs=PAIRS, model_prefix="sg13_lv_"):
    """Overstress (V): for every device whose model starts with `model_prefix` and every terminal
    pair ab of `pairs`, the worst |V(a) - V(b)| over the whole waveform. `node_waves` maps a net
    to its waveform (a net missing from it is an error, never a zero). Returns {'worst': {device,
    pair, value}, 'table': [{device, model, <pair>: V ..., worst_pair, worst}]}."""
    held = [d for d in devices if d["model"].startswith(model_prefix)]
    if not held:
        raise MeasureError(f"no device of model {model_prefix}* to check")
    table = []
    for d in held:
        row = dict(device=d["name"], model=d["model"])
        for p in pairs:
            a, b = d[p[0]], d[p[1]]
            for n in (a, b):
                if n not in node_waves:
                    raise MeasureError(f"device {d['name']}: no waveform for net '{n}'")
            diff = np.asarray(node_waves[a], float) - np.asarray(node_waves[b], float)
            row[p] = float(np.max(np.abs(diff)))
        row["worst_pair"] = max(pairs, key=lambda p: row[p])
        row["worst"] = row[row["worst_pair"]]
        table.append(row)
    w = max(table, key=lambda r: r["worst"])
    return dict(worst=dict(device=w["device"], pair=w["worst_pair"], value=w["worst"]), table=table)


def dc_level(t, v, t_start, t_stop, vmid):
    """DC level error (ratio): |mean(v) - vmid| / vmid, the mean being the time average of v over
    [t_start, t_stop]. Returns {'value', 'mean'}."""
    mean = window_integral(t, v, t_start, t_stop) / (t_stop - t_start)
    return dict(value=abs(mean - vmid) / vmid, mean=mean)


def worst(values, kind):
    """The worst of `values` ({name: value}) against a limit of `kind`: the least for a 'min' row,
    the greatest for a 'max' row. A value that is not a number is worse than any number (it must
    never pass). Returns (name, value)."""
    if kind not in ("min", "max") or not values:
        raise MeasureError(f"worst needs values and a kind 'min' or 'max', got {kind!r} and {values!r}")
    bad = [k for k, v in values.items() if not np.isfinite(v)]
    if bad:
        return bad[0], float(values[bad[0]])
    pick = min if kind == "min" else max
    name = pick(values, key=values.get)
    return name, float(values[name])
