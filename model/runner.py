# ------------------------------------------------------------------------------------------
# runner.py: block and channel decks through ngspice
# ------------------------------------------------------------------------------------------
"""Runs the model's decks at one corner. Each deck in benches/model/ is a plain body; the kit
header and the cells' netlist that signoff hands the command are put in front of it."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.wave import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error|Error|ERROR)\b|simulation\(s\) aborted|doAnalyses:|no such vector|"
                           r"is not available|measure .*failed|meas.*failed|singular matrix|Timestep too small")


class RunError(RuntimeError):
    pass


def deck_text(deck, header, netlist, params=None):
    body = Path(deck).read_text().splitlines()
    if not body or not body[0].startswith("*"):
        raise RunError(f"{deck}: no title line")
    lines = [body[0], f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.9g}")
    for line in body[1:]:
        if params and re.match(r"^\.param\s+(\w+)\s*=", line, re.I):
            if re.match(r"^\.param\s+(\w+)", line, re.I).group(1) in params:
                continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def native_init(folder):
    """The sign-off's ngspice start-up file without its HSPICE compatibility mode. In that mode a
    dc sweep with the outputs driven off VCM falls back to gmin stepping at every point, about
    a hundred times slower; the device figures are the same in both modes."""
    source = os.environ.get("SPICE_USERINIT_DIR")
    if not source:
        return None
    lines = Path(source, ".spiceinit").read_text().splitlines()
    target = Path(folder) / "native_init"
    target.mkdir(parents=True, exist_ok=True)
    (target / ".spiceinit").write_text("\n".join(l for l in lines if "ngbehavior" not in l) + "\n")
    return str(target)


class Job:
    """One deck run in its own folder; `native` drops the HSPICE mode for dc sweeps."""

    def __init__(self, name, deck, folder, params=None, outputs=(), native=False):
        self.name, self.deck, self.params, self.outputs = name, Path(deck), params or {}, outputs
        self.folder = Path(folder) / name
        self.native = native

    def run(self, header, netlist):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(deck_text(self.deck, header, netlist, self.params))
        env = dict(os.environ)
        if self.native:
            init = native_init(self.folder)
            if init:
                env["SPICE_USERINIT_DIR"] = init
        with open(self.folder / "run.log", "w") as log:
            rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=log,
                                 stderr=subprocess.STDOUT, env=env)
        text = (self.folder / "run.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if NGSPICE_ERROR.search(line)]
        if rc != 0 or bad:
            raise RunError(f"{self.name}: ngspice exit {rc}" + (f", {bad[0].strip()}" if bad else "")
                           + f" (see {self.folder / 'run.log'})")
        figures = {}
        for line in text.splitlines():
            m = FIGURE.match(line)
            if m:
                try:
                    figures[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise RunError(f"{self.name}: {line.strip()!r} is not a number")
        for out in self.outputs:
            if not (self.folder / out).is_file() or (self.folder / out).stat().st_size == 0:
                raise RunError(f"{self.name}: {out} not written")
        return figures


def run_all(jobs, header, netlist, workers):
    """Every job in parallel, one ngspice thread each; the first failure stops the bench."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {job.name: pool.submit(job.run, header, netlist) for job in jobs}
        return {name: f.result() for name, f in futures.items()}


def read_table(path, columns):
    """Named columns of a wrdata table; each must be there, and every value finite."""
    try:
        data = read_wrdata(path, rising=False)
    except (OSError, MeasureError) as e:
        raise RunError(str(e))
    missing = [c for c in columns if c not in data]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)}")
    return {c: data[c] for c in columns}


def workers():
    return int(os.environ.get("MODEL_JOBS", "4"))
