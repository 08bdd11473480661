"""Post scripts of the Golwen benches: `python3 -m measure KIND [FOLDER]`.
FOLDER defaults to $SIGNOFF_DIR. The deck writes its waveforms (wrdata) and a params.txt of
`name value` lines there; this prints `name = number` figures, or exits non-zero."""
import os
import sys

from .wave import MeasureError, read_wrdata, thd_pct, selectivity_db, oscillation, settle_time

# start-up tolerances: common mode within 10 mV, supply current within 5% of its final value
STARTUP_CM_TOL_V = 0.010
STARTUP_IDD_TOL = 0.05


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


def run(kind, folder):
    j = lambda name: os.path.join(folder, name)
    p = read_params(j("params.txt"))
    figures = {}
    if kind == "thd":
        (f0,) = need(p, "f0")
        d = read_wrdata(j("thd.dat"))
        figures["thd_pct"] = thd_pct(d["time"], column(d, "vd"), f0)
    elif kind == "tone":
        f_pass, f_stop, t_start = need(p, "f_pass", "f_stop", "t_start")
        d = read_wrdata(j("tone.dat"))
        figures["select_db"] = selectivity_db(d["time"], column(d, "vin"), column(d, "vout"),
                                              f_pass, f_stop, t_start, d["time"][-1])
    elif kind == "osc":
        f0, t_on = need(p, "f0", "t_on")
        d = read_wrdata(j("osc.dat"))
        r = oscillation(d["time"], column(d, "vd"), t_on, f0)
        figures.update({k: r[k] for k in ("settle_ms", "fdev_pct", "ripple_pct", "amp_mv", "overshoot_pct")})
        figures["fosc_hz"] = r["freq_hz"]
        figures["f0_normal_hz"] = f0
    elif kind == "startup":
        worst = 0.0
        for case in ("zero", "vdd"):
            d = read_wrdata(j(f"startup_{case}.dat"))
            t = d["time"]
            idd = column(d, "idd")
            span = 1e-3
            i_fin = abs(float(idd[t >= t[-1] - span].mean()))
            if i_fin <= 0:
                raise MeasureError("no supply current at the end")
            ts = max(settle_time(t, column(d, "cm_bp"), STARTUP_CM_TOL_V, span),
                     settle_time(t, column(d, "cm_lp"), STARTUP_CM_TOL_V, span),
                     settle_time(t, idd, STARTUP_IDD_TOL * i_fin, span))
            figures[f"settle_{case}_ms"] = 1e3 * ts
            worst = max(worst, ts)
        figures["settle_ms"] = 1e3 * worst
    else:
        raise MeasureError(f"unknown measurement {kind!r}")
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m measure thd|tone|osc|startup [FOLDER]", file=sys.stderr)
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
