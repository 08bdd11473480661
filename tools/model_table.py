# ------------------------------------------------------------------------------------------
# model_table.py: the model's figures at each corner from a signoff run
# ------------------------------------------------------------------------------------------
"""Print the model's bulk-driven and gate-driven figures, with the transistors' own, from the
command logs of the model bench in RUN_DIR/spec/model/CORNER/, or write the table between the
model markers of a file. Usage: python3 tools/model_table.py [RUN_DIR] [--write FILE]"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_table import DatasheetError  # noqa: E402

BEGIN = "<!-- model: begin -->"
END = "<!-- model: end -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# figure, label, unit, digits
LINES = [
    ("f0_hz", "f0 at code 4", "Hz", 4),
    ("q", "Q", "", 3),
    ("gain_db", "peak gain", "dB", 2),
    ("g1_ns", "G1 = G2", "nS", 4),
    ("gq_ns", "GQ", "nS", 3),
    ("loss1_pct", "BP node loss over GQ", "%", 2),
    ("loss2_pct", "LP node loss over GQ (C1/C2 scaled)", "%", 2),
    ("c1_pf", "C1 (BP, per side)", "pF", 4),
    ("c2_pf", "C2 (LP, per side)", "pF", 4),
    ("vl_mv", "gm_int linear range V_L (tanh fit)", "mV", 3),
    ("kb", "gm_int kb = 2 U_T / V_L", "", 3),
    ("thd60_pct", "THD at 60 mV, model", "%", 3),
    ("thd60_tran_pct", "THD at 60 mV, transistors", "%", 3),
    ("level_mv", "1% THD level, model", "mV peak", 4),
    ("level_tran_mv", "1% THD level, transistors", "mV peak", 4),
    ("thd_exponent_tran", "THD exponent at the level, transistors", "", 3),
    ("vn_uvrms", "input-referred noise, model", "uVrms", 4),
    ("vn_tran_uvrms", "input-referred noise, transistors", "uVrms", 4),
    ("dr_db", "dynamic range, model", "dB", 4),
    ("dr_tran_db", "dynamic range, transistors", "dB", 4),
    ("dr_err_db", "model against transistors", "dB", 2),
    ("gate_vl_mv", "gate-driven pair V_L (tanh fit)", "mV", 3),
    ("gate_current_ratio", "gate-driven gm_int current over bulk-driven", "", 3),
    ("gate_thd60_pct", "THD at 60 mV, gate-driven", "%", 3),
    ("gate_level_mv", "1% THD level, gate-driven", "mV peak", 4),
    ("gate_vn_uvrms", "input-referred noise, gate-driven", "uVrms", 4),
    ("gate_dr_db", "dynamic range, gate-driven", "dB", 4),
]


def read_log(path):
    if not path.is_file():
        raise DatasheetError(f"no {path}: run the model bench first")
    out = {}
    for line in path.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number")
    return out


def table(run_dir):
    logs = {c: read_log(Path(run_dir) / "spec" / "model" / c / "command.log") for c in CORNERS}
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, label, unit, digits in LINES:
        cells = []
        for c in CORNERS:
            if name not in logs[c]:
                raise DatasheetError(f"the model log of {c} lacks {name}")
            cells.append(f"{logs[c][name]:.{digits}g}")
        lines.append(f"| {label} | {unit or '-'} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", nargs="?", default="build/signoff/golwen")
    parser.add_argument("--write")
    args = parser.parse_args(argv)
    try:
        body = table(args.run_dir)
        if args.write:
            text = Path(args.write).read_text()
            if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
                raise DatasheetError(f"{args.write}: needs one {BEGIN} before one {END}")
            head, rest = text.split(BEGIN)
            _, tail = rest.split(END)
            Path(args.write).write_text(head + BEGIN + "\n" + body + "\n" + END + tail)
        else:
            print(body)
    except DatasheetError as e:
        print(f"model_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
