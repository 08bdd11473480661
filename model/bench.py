# ------------------------------------------------------------------------------------------
# bench.py: the model command bench at one corner
# ------------------------------------------------------------------------------------------
"""Block decks, the model built from them, and the transistors' own dynamic range."""
import csv
import os
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import blocks
from .channel import Channel, ModelError, NodeLoad, THD_LEVEL_PCT, dynamic_range_db
from .runner import ROOT, Job, RunError, run_all, workers

DECKS = ROOT / "benches" / "model"
C_LOAD = 1e-12            # output load a side, as in every channel bench
LEVEL_MV = 60.0           # the specification's THD amplitude
CURVE_MV = np.geomspace(10, 400, 16)
BRACKET = (0.85, 1.18)    # first pair of transistor amplitudes around the model's level
RECORD_MV = (30.0, LEVEL_MV, 120.0)   # transistor points for the datasheet's curve
TIGHT = 1.25              # widest bracket that is interpolated
STEP = 1.06               # a loose bracket is refined by a pair this far either side of its estimate
ROUNDS = 4


# ---- the channels -----------------------------------------------------------------------------

def node_capacitances(fig, cint_f, role):
    """Per-side C of BP and LP: the capacitor pair, the load and every pin on the node."""
    if role == "bulk":
        c_in_int, c_out_int = fig["gm_int"]["c_in_f"], fig["gm_int"]["c_out_f"]
        c_damp = fig["gm_damp"]["c_out_f"]
    else:
        c_in_int, c_out_int = fig["gate_pair"]["c_in_f"], fig["gate_pair"]["c_out_f"]
        c_damp = fig["gate_pair"]["c_in_f"] + fig["gate_pair"]["c_out_f"]
    c1 = cint_f + C_LOAD + c_out_int + c_in_int + c_damp + fig["cmfb"]["c_in_f"] + fig["amp_loop"]["c_in_f"]
    c2 = cint_f + c_out_int + c_in_int + fig["cmfb"]["c_in_f"]
    return c1, c2


def bulk_channel(folder, fig):
    gint = blocks.transconductor(folder / "gm_int")
    gq = blocks.transconductor(folder / "gm_damp")
    cmfb = blocks.one_port(folder / "cmfb")
    amp = NodeLoad(conductance=fig["amp_loop"]["g_in_s"])
    c1, c2 = node_capacitances(fig, fig["cint"]["c_f"], "bulk")
    return Channel(g1=gint, g2=gint, gq=gq, c1=c1, c2=c2, loads1=[cmfb, amp], loads2=[cmfb]), gint


def gate_channel(folder, fig, bulk):
    """The same channel with gate-driven pairs of the same units: G1 and G2 scaled together
    to hold f0, GQ to hold Q. The pairs' gates draw no current; the cmfb and amp_loop loads stay."""
    pair = blocks.transconductor(folder / "gate_pair")
    g_pair = blocks.slope_at_origin(pair)
    c1, c2 = node_capacitances(fig, fig["cint"]["c_f"], "gate")
    p = bulk.linear()
    f0, q = bulk.peak()["f0"], bulk.peak()["q"]
    loads1 = [NodeLoad(conductance=fig["amp_loop"]["g_in_s"]), bulk.loads1[0]]
    loads2 = [bulk.loads2[0]]

    def build(r_int, r_q):
        gi = blocks.scaled(pair, r_int)
        return Channel(g1=gi, g2=gi, gq=blocks.scaled(pair, r_q), c1=c1, c2=c2, loads1=loads1, loads2=loads2)

    r_int = 0.5 * (p["G1"] + p["G2"]) / g_pair
    r_q = p["GQ"] / g_pair
    for _ in range(3):
        r_int = brentq(lambda r: build(r, r_q).peak()["f0"] - f0, 0.2 * r_int, 5 * r_int, rtol=1e-6)
        r_q = brentq(lambda r: build(r_int, r).peak()["q"] - q, 0.2 * r_q, 5 * r_q, rtol=1e-6)
    return build(r_int, r_q), pair, (r_int, r_q)


def summary(ch, name):
    pk = ch.peak()
    lin = ch.linear()
    level = ch.thd_level()
    noise = ch.input_noise()
    out = {f"{name}f0_hz": pk["f0"], f"{name}q": pk["q"], f"{name}gain_db": 20 * np.log10(pk["gain"]),
           f"{name}thd60_pct": ch.thd_pct(LEVEL_MV / 1e3), f"{name}level_mv": 1e3 * level,
           f"{name}vn_uvrms": 1e6 * noise, f"{name}dr_db": dynamic_range_db(level, noise),
           f"{name}g1_ns": 1e9 * lin["G1"], f"{name}g2_ns": 1e9 * lin["G2"], f"{name}gq_ns": 1e9 * lin["GQ"],
           f"{name}loss1_pct": 100 * lin["g1"] / lin["GQ"], f"{name}loss2_pct": 100 * lin["g2"] * ch.c1 / ch.c2 / lin["GQ"],
           f"{name}c1_pf": 1e12 * ch.c1, f"{name}c2_pf": 1e12 * ch.c2}
    return out, level


# ---- the transistors' own level -----------------------------------------------------------------

def interpolate_level(points, limit=THD_LEVEL_PCT):
    """The amplitude where THD crosses `limit`, between the two measured points nearest it on
    either side, with the exponent that those two points show. Never extrapolates."""
    pts = sorted((a, t) for a, t in points)
    if any(a <= 0 or not np.isfinite(t) or t <= 0 for a, t in pts):
        raise ModelError("THD points must be positive amplitudes with positive THD")
    a_lo, a_hi = bracket(pts, limit)
    t_lo, t_hi = dict(pts)[a_lo], dict(pts)[a_hi]
    if a_lo >= a_hi:
        raise ModelError("THD is not rising with amplitude across the level")
    exponent = np.log(t_hi / t_lo) / np.log(a_hi / a_lo)
    return float(a_lo * (limit / t_lo) ** (1 / exponent)), float(exponent)


def bracket(points, limit=THD_LEVEL_PCT):
    """The two measured amplitudes nearest the level, one on either side."""
    below = [a for a, t in points if t < limit]
    above = [a for a, t in points if t >= limit]
    if not below or not above:
        raise ModelError("the points do not bracket the level")
    return max(below), min(above)


def cm_shift_at_level(points, shifts, limit=THD_LEVEL_PCT):
    """The larger node common-mode shift (BP or LP, in mV) of the two runs that bracket the
    transistors' level; shifts maps each amplitude to its {name: mV} figures."""
    worst = {}
    for a in bracket(points, limit):
        if a not in shifts:
            raise ModelError(f"no common-mode figures for the {1e3 * a:.1f} mV run")
        for name, v in shifts[a].items():
            if not np.isfinite(v) or v < 0:
                raise ModelError(f"{name} = {v} at {1e3 * a:.1f} mV is not a shift")
            worst[name] = max(worst.get(name, 0.0), v)
    return worst


def transistor_level(folder, header, netlist, guess):
    from measure.wave import read_wrdata, thd_pct
    from measure.__main__ import read_params, need, cm_shift

    points, shifts = [], {}

    def run(amps):
        jobs = [Job(f"thd_{1e3 * a:.1f}mV", ROOT / "benches" / "thd.sp", folder, {"amp": a}, ("thd.dat", "params.txt"))
                for a in amps]
        run_all(jobs, header, netlist, workers())
        for a, job in zip(amps, jobs):
            f0, cm_bp0, cm_lp0 = need(read_params(job.folder / "params.txt"), "f0", "cm_bp0", "cm_lp0")
            d = read_wrdata(job.folder / "thd.dat")
            points.append((a, thd_pct(d["time"], d["vd"], f0)))
            shifts[a] = cm_shift(d, f0, {"cm_bp": cm_bp0, "cm_lp": cm_lp0})

    amps = [a / 1e3 for a in RECORD_MV] + [guess * BRACKET[0], guess * BRACKET[1]]
    for _ in range(ROUNDS):
        run(amps)
        below = [a for a, t in points if t < THD_LEVEL_PCT]
        above = [a for a, t in points if t >= THD_LEVEL_PCT]
        if below and above:
            if min(above) / max(below) <= TIGHT:
                return interpolate_level(points) + (points, shifts)
            estimate, _ = interpolate_level(points)
            amps = [estimate / STEP, estimate * STEP]
        elif not above:
            amps = [max(below) * 1.3, max(below) * 1.6]
        else:
            amps = [min(above) / 1.3, min(above) / 1.6]
    raise ModelError(f"the transistors' THD did not cross {THD_LEVEL_PCT}% in {ROUNDS} rounds: {points}")


# ---- the bench ----------------------------------------------------------------------------------

def characterise(folder, header, netlist):
    jobs = [Job(name, DECKS / f"{name}.sp", folder, outputs=out, native=True) for name, out in (
        ("gm_int", ("iv.dat", "noise.dat")), ("gm_damp", ("iv.dat", "noise.dat")),
        ("gate_pair", ("iv.dat", "noise.dat")), ("cmfb", ("iv.dat",)), ("amp_loop", ()), ("cint", ()))]
    jobs.append(Job("noise", ROOT / "benches" / "noise.sp", folder))
    fig = run_all(jobs, header, netlist, workers())
    need = {"gm_int": ("c_in_f", "c_out_f"), "gm_damp": ("c_out_f",), "gate_pair": ("c_in_f", "c_out_f"),
            "cmfb": ("c_in_f",), "amp_loop": ("g_in_s", "c_in_f"), "cint": ("c_f",), "noise": ("vn_in_uvrms",)}
    for job, names in need.items():
        blocks.check_figures(fig, job, *names)
    return fig


def run(folder, header, netlist, temp_c):
    folder = Path(folder)
    fig = characterise(folder, header, netlist)
    bulk, gint = bulk_channel(folder, fig)
    figures, level = summary(bulk, "")
    vl, ut = blocks.linear_range(gint, temp_c)
    figures["vl_mv"] = 1e3 * vl
    figures["kb"] = 2 * ut / vl

    gate, pair, ratios = gate_channel(folder, fig, bulk)
    gfig, _ = summary(gate, "gate_")
    figures.update(gfig)
    gvl, _ = blocks.linear_range(pair, temp_c)
    figures["gate_vl_mv"] = 1e3 * gvl
    figures["gate_current_ratio"] = ratios[0]

    a_tran, exponent, points, shifts = transistor_level(folder, header, netlist, level)
    vn_tran = fig["noise"]["vn_in_uvrms"] * 1e-6
    figures["level_tran_mv"] = 1e3 * a_tran
    figures["thd60_tran_pct"] = dict(points)[LEVEL_MV / 1e3]
    figures["thd_exponent_tran"] = exponent
    figures["vn_tran_uvrms"] = 1e6 * vn_tran
    figures["dr_tran_db"] = dynamic_range_db(a_tran, vn_tran)
    figures["dr_err_db"] = abs(figures["dr_db"] - figures["dr_tran_db"])
    figures.update(cm_shift_at_level(points, shifts))

    with open(folder / "thd_curve.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["amp_mv", "thd_model_pct", "thd_gate_pct"])
        # the curve ends where either channel leaves its measured tables
        for a in CURVE_MV:
            try:
                row = [f"{a:.4g}", f"{bulk.thd_pct(a / 1e3):.5g}", f"{gate.thd_pct(a / 1e3):.5g}"]
            except ModelError:
                break
            w.writerow(row)
    with open(folder / "thd_tran.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["amp_mv", "thd_pct"])
        for a, t in sorted(points):
            w.writerow([f"{1e3 * a:.4g}", f"{t:.5g}"])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not (folder and header and netlist and temp):
        raise RunError("the model bench runs under signoff: SIGNOFF_DIR, _HEADER, _NETLIST and _TEMP must be set")
    return run(folder, header, netlist, float(temp))
