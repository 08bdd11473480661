# ------------------------------------------------------------------------------------------
# results_table.py: README results table from a signoff run
# ------------------------------------------------------------------------------------------
"""Write the README's table of results from the last whole `signoff run signoff/golwen.toml`.

Reads build/signoff/golwen/spec/values.csv (every row's figure at each corner) and the rows'
bounds from signoff/golwen.limits.toml and signoff/golwen.toml, and replaces the part of
README.md between the results markers. Mismatch rows give their range over the samples.
Usage: python3 tools/results_table.py [--check]   (--check: exit 1 if README.md would change)
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]
# Cells that each block bench simulates; every other bench holds the whole channel.
BENCH_CELLS = {"blk_bias": {"bias"}, "blk_amp_loop": {"amp_loop", "bias"},
               "blk_cmfb": {"cmfb", "cint", "bias"}, "blk_gm_int": {"gm_int", "bias"},
               "blk_gm_damp": {"gm_damp", "gm_int", "bias"}}

# Figures that the model bench takes from its own transistor runs of the channel
TRANSISTOR_FIGURES = {"model.cm_shift_mv", "model.dr_tran_db"}


def schematic_cells(config=ROOT / "signoff/golwen.toml"):
    """Leaf cells of the configuration that it simulates from their schematics."""
    data = tomllib.loads(Path(config).read_text())
    drawn = {c["name"] for c in data.get("cell", []) if c.get("layout")}
    return set(data["library"]["cells"]) - drawn


def source(bench, figure="", schematic=None):
    """What a bench's figures were simulated from: "extracted" when every cell in it was drawn
    and extracted, else the cells still simulated as schematics."""
    if bench == "model" and figure not in TRANSISTOR_FIGURES:
        return "model"
    schematic = schematic_cells() if schematic is None else schematic
    cells = BENCH_CELLS.get(bench, {"bias", "gm_int", "gm_damp", "cmfb", "amp_loop", "cint"})
    left = sorted(cells & schematic)
    if not left:
        return "extracted"
    if len(left) == len(cells):
        return "schematic"
    return "extracted, " + " and ".join(left) + " schematic"


def rows():
    """The rows of the configuration in order, locked rows first."""
    out = []
    for name in ("signoff/golwen.limits.toml", "signoff/golwen.toml"):
        out += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return out


def bound(r):
    lo, hi, unit = r.get("min"), r.get("max"), r.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {unit}".strip()
    return (f">= {lo:g} {unit}" if lo is not None else f"<= {hi:g} {unit}").strip()


def fmt(v):
    return f"{v:.4g}"


def spread(values):
    """Range of a mismatch run with its mean and sample standard deviation."""
    n = len(values)
    mean = sum(values) / n
    sigma = (sum((v - mean) ** 2 for v in values) / (n - 1)) ** 0.5
    return f"{fmt(min(values))} .. {fmt(max(values))}, mean {fmt(mean)}, sigma {fmt(sigma)} ({n} samples)"


def table(values_csv):
    vals = {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            vals.setdefault(rec["row"], []).append((rec["where"], float(rec["value"]), rec["netlist"]))
    lines = ["| row | figure | limit | tt | ss_cold | ff_hot | met | from |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows():
        name = r["name"]
        got = vals.get(name, [])
        lo, hi = r.get("min"), r.get("max")

        def ok(v):
            return (lo is None or v >= lo) and (hi is None or v <= hi)
        cells = []
        for c in CORNERS:
            at = [v for w, v, _ in got if w == c or w.startswith(c + " ")]
            if not at:
                cells.append("-")
            elif len(at) == 1:
                cells.append(fmt(at[0]))
            else:
                cells.append(spread(at))
        if not got:
            met = "not measured"
        elif r.get("stretch"):
            met = "stretch: " + ("met" if all(ok(v) for _, v, _ in got) else "missed")
        else:
            met = "met" if all(ok(v) for _, v, _ in got) else "missed"
        src = source(r["figure"].split(".")[0], r["figure"]) if got else "-"
        lines.append(f"| {name} | {r['figure']} | {bound(r)} | " + " | ".join(cells)
                     + f" | {met} | {src} |")
    return "\n".join(lines)


def main():
    values = ROOT / "build/signoff/golwen/spec/values.csv"
    if not values.is_file():
        sys.exit(f"no {values}: run `signoff run signoff/golwen.toml` first")
    readme = (ROOT / "README.md").read_text()
    if BEGIN not in readme or END not in readme:
        sys.exit("README.md has no results markers")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    new = head + BEGIN + "\n" + table(values) + "\n" + END + tail
    if "--check" in sys.argv[1:]:
        sys.exit(0 if new == readme else 1)
    (ROOT / "README.md").write_text(new)


if __name__ == "__main__":
    main()
