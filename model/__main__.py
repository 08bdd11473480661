# ------------------------------------------------------------------------------------------
# __main__.py: the model command bench
# ------------------------------------------------------------------------------------------
"""`python3 -m model` under signoff: prints the model's figures, or exits non-zero."""
import sys

from .bench import main
from .channel import ModelError
from .runner import RunError
from measure.wave import MeasureError


def entry():
    try:
        figures = main()
    except (ModelError, RunError, MeasureError, OSError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(entry())
