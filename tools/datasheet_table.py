# ------------------------------------------------------------------------------------------
# datasheet_table.py: electrical characteristics table from a signoff run
# ------------------------------------------------------------------------------------------
"""Print the datasheet's table of electrical characteristics from RUN_DIR/spec/values.csv and
the rows of signoff/golwen.toml, or write it between the characteristics markers of a file.
Usage: python3 tools/datasheet_table.py [RUN_DIR] [--write FILE]"""
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import ROOT, rows, source  # noqa: E402

BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"
TYPICAL = "tt"


class DatasheetError(Exception):
    """An input cannot give the table."""


# ---- Reading values.csv ----

def read_values(path):
    """Each row's figures from a values.csv of signoff: name -> [(where, value)]."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}: run signoff on the configuration first")
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))} in the header")
        for record in reader:
            line = reader.line_num
            name, where, text = record["row"], record["where"], record["value"]
            if not name or not where or text is None:
                raise DatasheetError(f"{path}:{line}: incomplete record")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: not a number: {text!r}")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: non-finite value {text!r}")
            out.setdefault(name, []).append((where.strip(), value))
    if not out:
        raise DatasheetError(f"{path}: holds no figures")
    return out


# ---- Picking and judging ----

def corner_of(where):
    """The corner of a run: 'tt' for both 'tt' and 'tt sample 3'."""
    return where.split(" ")[0]


def is_sample(where):
    return " sample " in f" {where} "


def spread(figures):
    """(min, typ, max) of one row's figures. typ is the value at the typical corner, or the
    mean of the typical samples for a row with samples; None where nothing ran there."""
    values = [v for _, v in figures]
    typical = [v for w, v in figures if corner_of(w) == TYPICAL]
    typ = sum(typical) / len(typical) if typical else None
    return min(values), typ, max(values)


def meets(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def verdict(row, figures):
    if not figures:
        return "not run"
    met = "met" if all(meets(row, v) for _, v in figures) else "missed"
    return f"stretch: {met}" if row.get("stretch") else met


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def number(value):
    return "-" if value is None else f"{value:.4g}"


def cell(text):
    return str(text).replace("|", "\\|")


# ---- The table ----

def table(spec_rows, values):
    unknown = sorted(set(values) - {r["name"] for r in spec_rows})
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(unknown)}")
    lines = ["| Parameter | Description | Min | Typ (tt) | Max | Limit | Unit | Status | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        figures = values.get(row["name"], [])
        about = row.get("about", "")
        samples = [w for w, _ in figures if is_sample(w)]
        if samples:
            about += f" ({len(samples)} samples, typ is their mean at tt)"
        if figures:
            low, typ, high = spread(figures)
            src = source(row["figure"].split(".")[0])
        else:
            low = typ = high = None
            src = "-"
        lines.append("| " + " | ".join(cell(c) for c in [
            row["name"], about, number(low), number(typ), number(high), limit(row),
            row.get("unit", "-") or "-", verdict(row, figures), src]) + " |")
    return "\n".join(lines)


def replace_between(text, body):
    """text with everything between the characteristics markers replaced by body."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError(f"expected one each of {BEGIN} and {END}")
    head, rest = text.split(BEGIN)
    if END not in rest:
        raise DatasheetError(f"{END} comes before {BEGIN}")
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + body + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet characteristics table from a signoff run")
    parser.add_argument("run_dir", nargs="?", default=str(ROOT / "build/signoff/golwen"))
    parser.add_argument("--write", metavar="FILE", help="replace the table between the markers of FILE")
    args = parser.parse_args(argv)
    try:
        body = table(rows(), read_values(Path(args.run_dir) / "spec/values.csv"))
        if args.write is None:
            print(body)
            return
        target = Path(args.write)
        if not target.is_file():
            raise DatasheetError(f"no {target}")
        try:
            new = replace_between(target.read_text(), body)
        except DatasheetError as e:
            raise DatasheetError(f"{target}: {e}")
        target.write_text(new)
    except DatasheetError as e:
        sys.exit(f"datasheet_table: {e}")


if __name__ == "__main__":
    main()
