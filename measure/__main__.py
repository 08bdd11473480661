# ------------------------------------------------------------------------------------------
# __main__.py: post scripts of the benches
# ------------------------------------------------------------------------------------------
"""Post scripts of the Golwen benches: `python3 -m measure KIND [FOLDER]`.
FOLDER defaults to $SIGNOFF_DIR. The deck writes its waveforms (wrdata) and a params.txt of
`name value` lines there; this prints `name = number` figures, or exits non-zero."""
import os
import sys

from .wave import (MeasureError, read_wrdata, thd_pct, selectivity_db, oscillation, settle_time,
                   mean_shift, flicker_corner, lock_error)
from .loop import loop_margin

# start-up tolerances: common mode within 10 mV, supply current within 5% of the operating point's
STARTUP_CM_TOL_V = 0.010
STARTUP_IDD_TOL = 0.05
# a working operating point holds both integrator common modes within the input range of VCM
# (start-up and the CM loops' operating points alike)
STARTUP_CM_RANGE_V = 0.030


def read_params(path):
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2:
                raise MeasureError(f"{path}:{n}: expected 'name value', got {line.strip()!r}")
            try:
                out[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {parts[1]!r}")
    return out


def need(params, *names):
    missing = [n for n in names if n not in params]
    if missing:
        raise MeasureError(f"params.txt lacks {', '.join(missing)}")
    return [params[n] for n in names]


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name}; have {', '.join(sorted(data))}")
    return data[name]


def startup(params, records):
    """Settling of each start against the settled operating point of the same circuit: both
    integrator common modes near VCM and every start ending there."""
    cm_bp_op, cm_lp_op, idd_op, vcm_op = need(params, "cm_bp_op", "cm_lp_op", "idd_op", "vcm_op")
    if idd_op <= 0 or abs(cm_bp_op - vcm_op) > STARTUP_CM_RANGE_V or abs(cm_lp_op - vcm_op) > STARTUP_CM_RANGE_V:
        raise MeasureError(f"the operating point is not a working one: cm_bp {cm_bp_op:.4g} V, "
                           f"cm_lp {cm_lp_op:.4g} V, VCM {vcm_op:.4g} V, idd {idd_op:.4g} A")
    span = 1e-3
    figures, worst = {}, 0.0
    for case, d in records.items():
        t = d["time"]
        signals = {"cm_bp": (column(d, "cm_bp"), cm_bp_op, STARTUP_CM_TOL_V),
                   "cm_lp": (column(d, "cm_lp"), cm_lp_op, STARTUP_CM_TOL_V),
                   "idd": (column(d, "idd"), idd_op, STARTUP_IDD_TOL * idd_op)}
        ts = 0.0
        for name, (x, x_op, tol) in signals.items():
            x_end = float(x[t >= t[-1] - span].mean())
            if abs(x_end - x_op) > tol:
                raise MeasureError(f"the start from {case} ends with {name} at {x_end:.4g}, "
                                   f"not at the operating point's {x_op:.4g}")
            ts = max(ts, settle_time(t, x, tol, span))
        figures[f"settle_{case}_ms"] = 1e3 * ts
        worst = max(worst, ts)
    figures["settle_ms"] = 1e3 * worst
    return figures


def cm_shift(d, f0, zero_signal):
    """Each node's common-mode shift from its zero-signal value over the THD window, in mV, and
    the larger of the two."""
    out = {}
    for name, x0 in zero_signal.items():
        out[f"{name}_shift_mv"] = 1e3 * abs(mean_shift(d["time"], column(d, name), x0, f0))
    out["cm_shift_mv"] = max(out.values())
    return out


def loop_file(folder, name, cm_err_mv):
    """Margins of the loop whose gain the deck wrote to loop_NAME.dat (frequency, tr, ti). The
    node CM at its operating point must sit within the input range of VCM: a loop held far from
    it is latched or railed, its small-signal gain there is no margin of the working loop, and
    its margin is given as 0 (op_latched = 1)."""
    d = read_wrdata(os.path.join(folder, f"loop_{name}.dat" if name else "loop.dat"))
    r = loop_margin(d["time"], column(d, "tr"), column(d, "ti"))
    r["op_latched"] = 0.0
    if abs(cm_err_mv) > 1e3 * STARTUP_CM_RANGE_V:
        r.update(op_latched=1.0, ugf_hz=0.0, pm_deg=0.0)
    return r


def loops(folder, params, names):
    """Each loop's figures named for it, and the worst of them unnamed."""
    figures = {}
    for n in names:
        (cm_err,) = need(params, f"op_cm_{n}_mv")
        r = loop_file(folder, n, cm_err)
        figures.update({f"op_cm_{n}_mv": cm_err, f"dcgain_{n}_db": r["dcgain_db"],
                        f"dc_positive_{n}": r["dc_positive"], f"op_latched_{n}": r["op_latched"],
                        f"ugf_{n}_hz": r["ugf_hz"], f"pm_{n}_deg": r["pm_deg"]})
    figures["ugf_hz"] = min(figures[f"ugf_{n}_hz"] for n in names)
    figures["pm_deg"] = min(figures[f"pm_{n}_deg"] for n in names)
    figures["dc_positive"] = max(figures[f"dc_positive_{n}"] for n in names)
    figures["op_latched"] = max(figures[f"op_latched_{n}"] for n in names)
    return figures


def run(kind, folder):
    j = lambda name: os.path.join(folder, name)
    p = {} if kind == "flicker" else read_params(j("params.txt"))
    if kind == "loop":
        (cm_err,) = need(p, "op_cm_mv")
        return loop_file(folder, "", cm_err)
    if kind == "loop_cm":
        return loops(folder, p, ["bp", "lp"])
    figures = {}
    if kind == "thd":
        f0, cm_bp0, cm_lp0 = need(p, "f0", "cm_bp0", "cm_lp0")
        d = read_wrdata(j("thd.dat"))
        figures["thd_pct"] = thd_pct(d["time"], column(d, "vd"), f0)
        figures.update(cm_shift(d, f0, {"cm_bp": cm_bp0, "cm_lp": cm_lp0}))
    elif kind == "tone":
        f_pass, f_stop, t_start = need(p, "f_pass", "f_stop", "t_start")
        d = read_wrdata(j("tone.dat"))
        figures["select_db"] = selectivity_db(d["time"], column(d, "vin"), column(d, "vout"),
                                              f_pass, f_stop, t_start, d["time"][-1])
    elif kind == "osc":
        f0, t_on = need(p, "f0", "t_on")
        d = read_wrdata(j("osc.dat"))
        r = oscillation(d["time"], column(d, "vd"), t_on, f0)
        figures.update({k: r[k] for k in ("settle_ms", "fdev_pct", "ripple_pct", "amp_mv", "overshoot_pct", "drift_mv", "thd_pct")})
        figures["fosc_hz"] = r["freq_hz"]
        figures["f0_normal_hz"] = f0
        e = lock_error(d["time"], column(d, "vd"), column(d, "idef"), t_on)
        figures["deficit_na"] = 1e9 * e["deficit"]
        figures["ripple_na"] = 1e9 * e["ripple"]
        figures["ripple_ratio"] = e["ratio"]
    elif kind == "flicker":
        d = read_wrdata(j("noise.dat"))
        figures["fc_hz"], _, _ = flicker_corner(d["time"], column(d, "vn"))
    elif kind == "startup":
        figures.update(startup(p, {case: read_wrdata(j(f"startup_{case}.dat")) for case in ("zero", "vdd")}))
    else:
        raise MeasureError(f"unknown measurement {kind!r}")
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m measure thd|tone|osc|startup|flicker|loop|loop_cm [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        figures = run(argv[1], folder)
    except (MeasureError, OSError) as e:
        print(f"measure {argv[1]}: {e}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
