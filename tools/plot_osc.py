# ------------------------------------------------------------------------------------------
# plot_osc.py: test-mode start-up plot for the README
# ------------------------------------------------------------------------------------------
"""Plot the test-mode start-up (osc bench) at the three corners into doc/img/osc_envelope.png.

Reads the osc.dat that each corner's run of the last whole `signoff run signoff/golwen.toml`
left in build/signoff/golwen/spec/osc/CORNER/ (trim code 4); the title names the cells that the
configuration simulates from their schematics. The PNG is generated: rerun this script after
that run to renew it.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.wave import read_wrdata  # noqa: E402
sys.path.insert(0, str(ROOT / "tools"))
from results_table import source  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def main():
    fig, axes = plt.subplots(len(CORNERS), 1, figsize=(6, 5), sharex=True)
    for ax, corner in zip(axes, CORNERS):
        path = ROOT / "build/signoff/golwen/spec/osc" / corner / "osc.dat"
        if not path.is_file():
            sys.exit(f"no {path}: run `signoff run signoff/golwen.toml` first")
        d = read_wrdata(str(path))
        ax.plot(d["time"] * 1e3, d["vd"] * 1e3, lw=0.4)
        ax.set_ylabel(f"{corner}\nBP diff (mV)")
        ax.grid(True, lw=0.3)
    axes[-1].set_xlabel("time (ms); TEST rises at 1 ms with a 5 mV input step")
    fig.suptitle(f"Golwen test mode from the settled normal state\n({source('osc')}; osc bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/img/osc_envelope.png", dpi=80)


if __name__ == "__main__":
    main()
