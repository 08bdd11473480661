# ------------------------------------------------------------------------------------------
# sim_status.py: exit status of the main job from its log
# ------------------------------------------------------------------------------------------
"""`python3 tools/sim_status.py LOG PENDING CONFIG BENCH...`: exits 0 when every row of the
benches run at tt was measured and each missed row stands in the pending list; prints why not."""
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\S+), (.*)$")


def expected_rows(config, benches, corner="tt"):
    """Rows of the configuration (and what it includes) judged by these benches at the corner,
    leaving out the mismatch rows, which the main job does not run."""
    rows, todo = [], [Path(config)]
    while todo:
        data = tomllib.loads(todo.pop().read_text())
        if "include" in data:
            todo += [Path(p) for p in ([data["include"]] if isinstance(data["include"], str) else data["include"])]
        for spec in data.get("spec", []):
            if spec["figure"].split(".")[0] in benches and "samples" not in spec \
                    and corner in spec.get("corners", [corner]):
                rows.append(spec["name"])
    return rows


def pending_keys(path, name="golwen"):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return {k.split(":", 2)[2] for k in keys if k.startswith(f"{name}:spec:")}


def verdict(log_text, expected, pending):
    """A list of problems; empty when the job may pass."""
    status = {}
    for line in log_text.splitlines():
        m = ROW.match(line)
        if m:
            status[m.group(1)] = m.group(2)
    problems = []
    if not status:
        problems.append("no row was judged: no bench ran")
    for name in expected:
        if name not in status:
            problems.append(f"row {name} was not run")
    for name, text in status.items():
        if text.startswith("met"):
            continue
        if text.startswith("missed"):
            if name not in pending:
                problems.append(f"row {name} missed and not pending: {text}")
            continue
        problems.append(f"row {name} {text}")
    return problems


def main(argv):
    if len(argv) < 5:
        print("usage: sim_status.py LOG PENDING CONFIG BENCH...", file=sys.stderr)
        return 2
    log, pending, config, benches = argv[1], argv[2], argv[3], argv[4:]
    try:
        problems = verdict(Path(log).read_text(), expected_rows(config, benches), pending_keys(pending))
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        problems = [f"cannot read the job's inputs: {e}"]
    for p in problems:
        print(f"make sim: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
