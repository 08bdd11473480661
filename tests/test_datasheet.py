# ------------------------------------------------------------------------------------------
# test_datasheet.py: tests of the datasheet table and plots
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import matplotlib.image
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_table as table_tool  # noqa: E402
import plot_datasheet as plot_tool  # noqa: E402
from datasheet_table import DatasheetError, read_values, replace_between, spread, verdict  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402
from results_table import source  # noqa: E402

# What the channel's benches and the bias cell's bench are simulated from, as the configuration
# says today: the labels themselves are tested in test_results_table.py.
CHANNEL = source("trim")
BIAS = source("blk_bias")

CORNERS = ["tt", "ss_cold", "ff_hot"]
VALUES_HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---- Min, typ and max ----

@pytest.mark.parametrize("figures", [
    [("tt", 2.0), ("ss_cold", 1.5), ("ff_hot", 2.5)],
    [("ff_hot", 2.5), ("ss_cold", 1.5), ("tt", 2.0)],
])
def test_spread_typical_in_the_middle(figures):
    assert spread(figures) == (1.5, 2.0, 2.5)


@pytest.mark.parametrize("figures", [
    [("tt", 3.0), ("ss_cold", -1.0), ("ff_hot", 2.0)],
    [("ff_hot", 2.0), ("ss_cold", -1.0), ("tt", 3.0)],
])
def test_spread_typical_at_an_end(figures):
    assert spread(figures) == (-1.0, 3.0, 3.0)


def test_spread_of_samples():
    figures = [("tt sample 1", 2.2), ("ss_cold sample 1", 1.9), ("tt sample 2", 2.0)]
    low, typ, high = spread(figures)
    assert (low, high) == (1.9, 2.2)
    assert typ == pytest.approx(2.1)


def test_spread_without_typical():
    assert spread([("ss_cold", 5.0), ("ff_hot", 4.0)]) == (4.0, None, 5.0)


def test_verdict():
    row = {"name": "f0", "figure": "trim.f0_hz", "min": 940, "max": 1060}
    assert verdict(row, [("tt", 984.7), ("ff_hot", 1060.0)]) == "met"
    assert verdict(row, [("tt", 984.7), ("ss_cold", 939.9)]) == "missed"
    assert verdict(row, []) == "not run"
    assert verdict({"max": 110, "stretch": True}, [("tt", 115.1)]) == "stretch: missed"


# ---- The table ----

SPEC_ROWS = [
    {"name": "q", "figure": "ac.q", "min": 1.7, "max": 2.3, "about": "quality factor"},
    {"name": "dr", "figure": "model.dr_db", "min": 45, "unit": "dB", "about": "dynamic range"},
    {"name": "bias_current", "figure": "blk_bias.idd_na", "max": 35, "unit": "nA", "about": "bias"},
    {"name": "power", "figure": "power.p_nw", "max": 360, "unit": "nW", "about": "power"},
]


def table_lines(values):
    return {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[1:-1]]
            for line in table_tool.table(SPEC_ROWS, values).splitlines()[2:]}


def test_table_rows_and_sources():
    lines = table_lines({"q": [("ss_cold", 2.163), ("tt", 2.164), ("ff_hot", 2.119)],
                         "dr": [("tt", 50.0)],
                         "bias_current": [("tt", 24.48)]})
    assert lines["q"] == ["q", "quality factor", "2.119", "2.164", "2.164", "1.7 to 2.3", "-",
                          "met", CHANNEL]
    assert lines["dr"][2:] == ["50", "50", "50", ">= 45", "dB", "met", "model"]
    assert lines["bias_current"][-1] == BIAS
    assert lines["power"][2:] == ["-", "-", "-", "<= 360", "nW", "not run", "-"]


def test_table_counts_samples():
    lines = table_lines({"q": [("tt sample 1", 2.25), ("tt sample 2", 2.23)]})
    assert "(2 samples" in lines["q"][1]
    assert lines["q"][2:5] == ["2.23", "2.24", "2.25"]


def test_table_refuses_unknown_rows():
    with pytest.raises(DatasheetError, match="stray"):
        table_tool.table(SPEC_ROWS, {"stray": [("tt", 1.0)]})


# ---- values.csv ----

def test_read_values(tmp_path):
    path = write(tmp_path / "values.csv", VALUES_HEADER + "f0,tt,984.746,Hz,schematic\n"
                 "f0,ff_hot,1038.79,Hz,schematic\nq_mismatch,tt sample 1,2.25229,,schematic\n")
    assert read_values(path) == {"f0": [("tt", 984.746), ("ff_hot", 1038.79)],
                                 "q_mismatch": [("tt sample 1", 2.25229)]}


@pytest.mark.parametrize("text", [
    "",
    VALUES_HEADER,
    "row,corner,value\nf0,tt,984.7\n",
    VALUES_HEADER + "f0,tt,,Hz,schematic\n",
    VALUES_HEADER + "f0,tt,abc,Hz,schematic\n",
    VALUES_HEADER + "f0,tt,nan,Hz,schematic\n",
    VALUES_HEADER + "f0,tt\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = write(tmp_path / "values.csv", text)
    with pytest.raises(DatasheetError, match="values.csv"):
        read_values(path)


def run_table(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools/datasheet_table.py"), *args],
                          capture_output=True, text=True)


def test_missing_values_fails(tmp_path):
    result = run_table(str(tmp_path))
    assert result.returncode != 0
    assert str(tmp_path / "spec/values.csv") in result.stderr


def test_garbled_values_fails_the_command(tmp_path):
    write(tmp_path / "spec/values.csv", VALUES_HEADER + "f0,tt,9.8.4,Hz,schematic\n")
    result = run_table(str(tmp_path))
    assert result.returncode != 0
    assert "values.csv:2" in result.stderr


# ---- Markers ----

BEGIN, END = table_tool.BEGIN, table_tool.END


def test_replace_between():
    text = f"# Datasheet\n\nintro\n{BEGIN}\nold | table\n{END}\nafter\n"
    new = replace_between(text, "| a |\n| b |")
    assert new == f"# Datasheet\n\nintro\n{BEGIN}\n| a |\n| b |\n{END}\nafter\n"
    assert replace_between(new, "| a |\n| b |") == new


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{BEGIN}\nonly the start\n",
    f"{END}\n{BEGIN}\n",
    f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n",
])
def test_bad_markers_fail(text):
    with pytest.raises(DatasheetError):
        replace_between(text, "| a |")


def test_write_into_file(tmp_path):
    write(tmp_path / "run/spec/values.csv", VALUES_HEADER + "f0,tt,984.746,Hz,schematic\n"
          "f0,ss_cold,1010.1,Hz,schematic\nf0,ff_hot,1038.79,Hz,schematic\n")
    sheet = write(tmp_path / "sheet.md", f"# Golwen\n\n{BEGIN}\n{END}\n\nTail.\n")
    result = run_table(str(tmp_path / "run"), "--write", str(sheet))
    assert result.returncode == 0, result.stderr
    text = sheet.read_text()
    assert text.startswith(f"# Golwen\n\n{BEGIN}\n| Parameter |")
    assert text.endswith(f"{END}\n\nTail.\n")
    assert "| f0 | " in text and f"| 984.7 | 984.7 | 1039 | 940 to 1060 | Hz | met | {CHANNEL} |" in text
    assert "| thd | " in text and "not run" in text


def test_write_without_markers_fails(tmp_path):
    write(tmp_path / "run/spec/values.csv", VALUES_HEADER + "f0,tt,984.746,Hz,schematic\n")
    sheet = write(tmp_path / "sheet.md", "# Golwen\n")
    result = run_table(str(tmp_path / "run"), "--write", str(sheet))
    assert result.returncode != 0
    assert str(sheet) in result.stderr
    assert sheet.read_text() == "# Golwen\n"


# ---- Plot inputs ----

def write_wrdata(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns)]
    write(path, "\n".join(lines) + "\n")


def make_run(root, noise_corners=("tt",), model=True):
    """A run folder as signoff leaves it, with synthetic files."""
    freq = np.logspace(2, 4, 41)
    for k, corner in enumerate(CORNERS):
        f0 = 900.0 + 100.0 * k
        gain = 0.94 / np.sqrt(1 + 4 * (freq / f0 - f0 / freq) ** 2)
        write_wrdata(root / "spec/ac" / corner / "ac.dat", ["frequency", "gain"], [freq, gain])
        codes = "".join(f"{c} {f0 * (0.7 + 0.075 * c):g}\n" for c in range(8))
        write(root / "spec/trim" / corner / "trim.dat", "code f0_hz\n" + codes)
        if model:
            write(root / "spec/model" / corner / "thd_curve.csv", "amp_mv,thd_model_pct,thd_gate_pct\n"
                  + "".join(f"{a},{1e-4 * a * a},{1e-3 * a * a}\n" for a in (5, 10, 20, 40, 80, 160)))
            write(root / "spec/model" / corner / "thd_tran.csv",
                  "amp_mv,thd_pct\n20,0.05\n60,0.4\n")
    for corner in noise_corners:
        write_wrdata(root / "spec/noise" / corner / "noise.dat", ["frequency", "vn_in_density"],
                     [freq, 2e-6 / np.sqrt(1 + (freq / 1e3 - 1e3 / freq) ** 2)])
    return root


def test_gain_and_density_units(tmp_path):
    run = make_run(tmp_path)
    freq, gain_db = plot_tool.read_ac(run, table_tool.rows())["ss_cold"]
    assert gain_db[np.argmin(abs(freq - 1000))] == pytest.approx(20 * np.log10(0.94), abs=1e-6)
    assert gain_db.max() < 0
    curves = plot_tool.read_noise(run, table_tool.rows())
    assert list(curves) == ["tt"]
    freq, density = curves["tt"]
    assert density[np.argmin(abs(freq - 1000))] == pytest.approx(2000.0, rel=1e-6)


def test_f0_against_code(tmp_path):
    run = make_run(tmp_path)
    window, curves = plot_tool.read_f0(run, table_tool.rows())
    assert window == (940, 1060)
    codes, f0 = curves["ff_hot"]
    assert codes == [float(c) for c in range(8)]
    assert f0[0] == pytest.approx(770.0) and f0[4] == pytest.approx(1100.0)


@pytest.mark.parametrize("text", [
    "",
    "f0_hz code\n0 700\n",
    "code f0_hz\n" + "".join(f"{c} 900\n" for c in range(7)),
    "code f0_hz\n" + "".join(f"{7 - c} 900\n" for c in range(8)),
    "code f0_hz\n" + "".join(f"{c} {'x' if c == 3 else 900}\n" for c in range(8)),
    "code f0_hz\n" + "".join(f"{c} {'nan' if c == 3 else 900}\n" for c in range(8)),
    "code f0_hz\n" + "".join(f"{c} 900 1\n" for c in range(8)),
])
def test_garbled_trim_fails(tmp_path, text):
    path = write(tmp_path / "trim.dat", text)
    with pytest.raises(PlotError, match="trim.dat"):
        plot_tool.read_trim(path)


@pytest.mark.parametrize("text", [
    "amp_mv,thd_pct\n10,0.1\n",
    "amp_mv,thd_model_pct,thd_gate_pct\n",
    "amp_mv,thd_model_pct,thd_gate_pct\n10,0.1,0.2\n20,0,0.4\n",
    "amp_mv,thd_model_pct,thd_gate_pct\n20,0.1,0.2\n10,0.2,0.4\n",
    "amp_mv,thd_model_pct,thd_gate_pct\n10,0.1,0.2\n20,0.2\n",
    "amp_mv,thd_model_pct,thd_gate_pct\n10,0.1,inf\n",
])
def test_garbled_thd_curve_fails(tmp_path, text):
    path = write(tmp_path / "thd_curve.csv", text)
    with pytest.raises(PlotError, match="thd_curve.csv"):
        plot_tool.read_thd(path, ["amp_mv", "thd_model_pct", "thd_gate_pct"])


# ---- Whole plot runs ----

def test_all_plots(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    plot_tool.main([str(run), "--out", str(tmp_path / "img")])
    for name in plot_tool.PLOTS:
        assert matplotlib.image.imread(tmp_path / "img" / name).shape[:2] == (420, 640)


def test_no_model_skips_its_plot(tmp_path, capsys):
    run = make_run(tmp_path / "run", noise_corners=CORNERS, model=False)
    plot_tool.main([str(run), "--out", str(tmp_path / "img")])
    assert "spec/model" in capsys.readouterr().out
    assert sorted(os.listdir(tmp_path / "img")) == ["ac_response.png", "f0_trim.png", "noise_density.png"]


@pytest.mark.parametrize("missing", [
    "spec/ac/ss_cold/ac.dat",
    "spec/trim/ff_hot/trim.dat",
    "spec/noise/tt/noise.dat",
    "spec/model/tt/thd_tran.csv",
])
def test_missing_file_fails(tmp_path, missing):
    run = make_run(tmp_path / "run")
    (run / missing).unlink()
    with pytest.raises(SystemExit) as stop:
        plot_tool.main([str(run), "--out", str(tmp_path / "img")])
    assert missing in str(stop.value.code)
    assert not (tmp_path / "img").exists()


def test_noise_folder_without_file_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec/noise/ss_cold").mkdir(parents=True)
    with pytest.raises(SystemExit) as stop:
        plot_tool.main([str(run), "--out", str(tmp_path / "img")])
    assert "spec/noise/ss_cold/noise.dat" in str(stop.value.code)


def test_garbled_wrdata_fails(tmp_path):
    run = make_run(tmp_path / "run")
    path = run / "spec/ac/tt/ac.dat"
    path.write_text(path.read_text().replace("frequency gain", "frequency gain_db"))
    with pytest.raises(SystemExit) as stop:
        plot_tool.main([str(run), "--out", str(tmp_path / "img")])
    assert "spec/ac/tt/ac.dat" in str(stop.value.code)


# ---- model table ----
def write_model_logs(root, figures):
    import model_table
    for corner in model_table.CORNERS:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


def test_model_table_reads_every_corner(tmp_path):
    import model_table
    figures = {name: 1.5 for name, *_ in model_table.LINES}
    figures["dr_db"] = 67.25
    write_model_logs(tmp_path, figures)
    text = model_table.table(tmp_path)
    assert "| dynamic range, model | dB | 67.25 | 67.25 | 67.25 |" in text


def test_model_table_missing_figure_fails(tmp_path):
    import model_table
    write_model_logs(tmp_path, {"dr_db": 67.0})
    with pytest.raises(model_table.DatasheetError):
        model_table.table(tmp_path)


def test_model_table_garbled_figure_fails(tmp_path):
    import model_table
    figures = {name: 1.0 for name, *_ in model_table.LINES}
    write_model_logs(tmp_path, figures)
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text() + "dr_db = sixty\n")
    with pytest.raises(model_table.DatasheetError):
        model_table.table(tmp_path)
