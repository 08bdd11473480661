# ------------------------------------------------------------------------------------------
# plot_datasheet.py: the datasheet's plots from a signoff run
# ------------------------------------------------------------------------------------------
"""Draw the datasheet's plots into doc/img/ from the files that the benches of one signoff run
left in RUN_DIR/spec/BENCH/CORNER/. The PNGs are generated: rerun this after that run.
Usage: python3 tools/plot_datasheet.py [RUN_DIR] [--out DIR]"""
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import ROOT, rows  # noqa: E402
sys.path.insert(0, str(ROOT))
from measure.wave import MeasureError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TRIM_CODES = list(range(8))
THD_LIMIT_PCT = 1.0

# 640 x 420 px
FIGSIZE = (6.4, 4.2)
DPI = 100


class PlotError(Exception):
    """An input file is missing or cannot be read."""


# ---- Inputs ----

def run_corners(run_dir, bench, spec_rows):
    """Corners whose files the plot needs: every corner that a row of the bench runs at, and
    any other corner that the run holds a folder for (signoff sim --corner)."""
    wanted = set()
    for row in spec_rows:
        if row["figure"].split(".")[0] == bench:
            wanted.update(row.get("corners", CORNERS))
    present = {c for c in CORNERS if (run_dir / "spec" / bench / c).is_dir()}
    return [c for c in CORNERS if c in wanted | present]


def read_columns(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name."""
    if not path.is_file():
        raise PlotError(f"no {path}")
    try:
        data = read_wrdata(str(path))
    except MeasureError as e:
        raise PlotError(str(e))
    missing = [n for n in names if n not in data]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return [data[n] for n in names]


def read_table(path, header):
    """A file of numbers with exactly the given header, as one list a column. Comma-separated
    for .csv, blank-separated otherwise. Every value must be finite."""
    if not path.is_file():
        raise PlotError(f"no {path}")
    with open(path, newline="") as f:
        lines = list(csv.reader(f)) if path.suffix == ".csv" else [line.split() for line in f]
    lines = [[c.strip() for c in line] for line in lines if line and any(c.strip() for c in line)]
    if not lines or lines[0] != header:
        raise PlotError(f"{path}: header is not {' '.join(header)}")
    columns = [[] for _ in header]
    for n, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise PlotError(f"{path}:{n}: {len(line)} columns, header has {len(header)}")
        for column, text in zip(columns, line):
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path}:{n}: not a number: {text!r}")
            if not math.isfinite(value):
                raise PlotError(f"{path}:{n}: non-finite value {text!r}")
            column.append(value)
    if not columns[0]:
        raise PlotError(f"{path}: no data rows")
    return columns


def read_trim(path):
    """f0 at each trim code, in code order."""
    codes, f0 = read_table(path, ["code", "f0_hz"])
    if codes != [float(c) for c in TRIM_CODES]:
        raise PlotError(f"{path}: codes are {codes}, not 0 to 7 in order")
    if min(f0) <= 0:
        raise PlotError(f"{path}: a centre frequency is not positive")
    return codes, f0


def read_thd(path, header):
    """THD against amplitude, for a log-log plot: every value positive, amplitudes rising."""
    columns = read_table(path, header)
    if any(v <= 0 for column in columns for v in column):
        raise PlotError(f"{path}: a value is not positive")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise PlotError(f"{path}: amplitudes are not rising")
    return columns


# ---- Plots ----

def new_axes(title):
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.set_title(title, fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.tick_params(labelsize=9)
    return fig, ax


def save(fig, ax, path):
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def read_positive_curves(run_dir, spec_rows, bench, file, column, what):
    """One positive column against frequency from each corner's run of a bench."""
    curves = {}
    for corner in run_corners(run_dir, bench, spec_rows):
        path = run_dir / "spec" / bench / corner / file
        freq, values = read_columns(path, ["frequency", column])
        if values.min() <= 0:
            raise PlotError(f"{path}: a {what} is not positive")
        curves[corner] = (freq, values)
    return curves


def draw_curves(curves, path, title, ylabel, plot):
    fig, ax = new_axes(title)
    for corner, (freq, values) in curves.items():
        getattr(ax, plot)(freq, values, color=COLORS[corner], lw=1.2, label=corner)
    ax.set_xlim(100, 10e3)
    ax.set_xlabel("frequency (Hz)", fontsize=9)
    ax.set_ylabel(ylabel, fontsize=9)
    save(fig, ax, path)


def read_ac(run_dir, spec_rows):
    """Gain in dB against frequency at each corner."""
    curves = read_positive_curves(run_dir, spec_rows, "ac", "ac.dat", "gain", "gain")
    return {c: (f, 20 * np.log10(g)) for c, (f, g) in curves.items()}


def draw_ac(curves, path):
    draw_curves(curves, path, "Bandpass response, trim code 4", "differential gain (dB)", "semilogx")


def read_noise(run_dir, spec_rows):
    """Input-referred density in nV/sqrt(Hz) against frequency at each corner."""
    curves = read_positive_curves(run_dir, spec_rows, "noise", "noise.dat", "vn_in_density", "density")
    return {c: (f, d * 1e9) for c, (f, d) in curves.items()}


def draw_noise(curves, path):
    draw_curves(curves, path, "Input-referred noise (output noise over peak gain)",
                "noise density (nV/\u221aHz)", "loglog")


def read_f0(run_dir, spec_rows):
    """The f0 window of the configuration, and f0 against code at each corner."""
    window = next((r for r in spec_rows if r["name"] == "f0"), None)
    if window is None or window.get("min") is None or window.get("max") is None:
        raise PlotError("the configuration has no row f0 with both bounds")
    curves = {c: read_trim(run_dir / "spec/trim" / c / "trim.dat")
              for c in run_corners(run_dir, "trim", spec_rows)}
    return (window["min"], window["max"]), curves


def draw_f0(data, path):
    (low, high), curves = data
    fig, ax = new_axes("Centre frequency against trim code")
    ax.axhspan(low, high, color="0.85", lw=0, label=f"{low:g} to {high:g} Hz")
    for corner, (codes, f0) in curves.items():
        ax.plot(codes, f0, "o-", color=COLORS[corner], lw=1.2, ms=4, label=corner)
    ax.set_xticks(TRIM_CODES)
    ax.set_xlabel("trim code", fontsize=9)
    ax.set_ylabel("f0 (Hz)", fontsize=9)
    save(fig, ax, path)


def read_model_thd(run_dir, spec_rows):
    """The model's curves and the transistor points at each corner."""
    curves = {}
    for corner in run_corners(run_dir, "model", spec_rows):
        folder = run_dir / "spec/model" / corner
        curve = read_thd(folder / "thd_curve.csv", ["amp_mv", "thd_model_pct", "thd_gate_pct"])
        points = read_thd(folder / "thd_tran.csv", ["amp_mv", "thd_pct"])
        curves[corner] = (curve, points)
    return curves


def draw_model_thd(curves, path):
    fig, ax = new_axes("THD against input amplitude")
    for corner, ((amp, model, gate), (amp_tran, thd_tran)) in curves.items():
        color = COLORS[corner]
        ax.loglog(amp, model, "-", color=color, lw=1.2)
        ax.loglog(amp, gate, "--", color=color, lw=1.0)
        ax.loglog(amp_tran, thd_tran, "o", color=color, ms=4)
    ax.axhline(THD_LIMIT_PCT, color="0.3", lw=0.8, ls=":")
    ax.set_xlabel("input amplitude (mV peak, differential)", fontsize=9)
    ax.set_ylabel("THD (%)", fontsize=9)
    handles = [Line2D([], [], color=COLORS[c], lw=1.2, label=c) for c in curves]
    handles += [Line2D([], [], color="0.3", marker="o", ls="", ms=4, label="transistors"),
                Line2D([], [], color="0.3", ls="-", lw=1.2, label="model"),
                Line2D([], [], color="0.3", ls="--", lw=1.0, label="model, gate-driven"),
                Line2D([], [], color="0.3", ls=":", lw=0.8, label=f"{THD_LIMIT_PCT:g}% THD")]
    ax.legend(handles=handles, fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


PLOTS = {
    "ac_response.png":   (read_ac, draw_ac),
    "noise_density.png": (read_noise, draw_noise),
    "f0_trim.png":       (read_f0, draw_f0),
    "thd_amplitude.png": (read_model_thd, draw_model_thd),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run")
    parser.add_argument("run_dir", nargs="?", default=str(ROOT / "build/signoff/golwen"))
    parser.add_argument("--out", default=str(ROOT / "doc/img"), help="folder for the PNGs")
    args = parser.parse_args(argv)
    run_dir, out = Path(args.run_dir), Path(args.out)
    spec_rows = rows()

    if not (run_dir / "spec").is_dir():
        sys.exit(f"plot_datasheet: no {run_dir / 'spec'}: run signoff on signoff/golwen.toml first")
    plots = dict(PLOTS)
    if not (run_dir / "spec/model").is_dir():
        print(f"plot_datasheet: no {run_dir / 'spec/model'}: the model bench has not run, "
              "thd_amplitude.png is left as it is")
        del plots["thd_amplitude.png"]

    # read every input before drawing, so a bad file leaves no plot half renewed
    try:
        data = {name: read(run_dir, spec_rows) for name, (read, _) in plots.items()}
    except PlotError as e:
        sys.exit(f"plot_datasheet: {e}")
    out.mkdir(parents=True, exist_ok=True)
    for name, (_, draw) in plots.items():
        draw(data[name], out / name)
        print(f"plot_datasheet: wrote {out / name}")


if __name__ == "__main__":
    main()
