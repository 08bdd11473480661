# ------------------------------------------------------------------------------------------
# test_bias_trim.py: tests of the bias cell's trim generator
# ------------------------------------------------------------------------------------------
"""The committed bias.sch holds what cells/bias_trim.py writes, and the generated array has the
counts and ratios that the notes give."""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "cells"))
import bias_trim  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "cells", "bias.sch")


def test_schematic_is_current(tmp_path):
    copy = tmp_path / "bias.sch"
    shutil.copy(SCHEMATIC, copy)
    subprocess.run([sys.executable, os.path.join(ROOT, "cells", "bias_trim.py"), str(copy)],
                   check=True)
    assert copy.read_text() == open(SCHEMATIC).read()


def test_rerun_keeps_the_hand_drawn_part(tmp_path):
    copy = tmp_path / "bias.sch"
    shutil.copy(SCHEMATIC, copy)
    for _ in range(2):
        subprocess.run([sys.executable, os.path.join(ROOT, "cells", "bias_trim.py"), str(copy)],
                       check=True)
    text = copy.read_text()
    assert text.count(bias_trim.MARKER) == 1
    for name in ("MNDC", "MPMC", "MNPD", "MPHB"):
        assert f"{{name={name} " in text


def test_array_counts():
    text = "\n".join(bias_trim.generated())
    mesh = re.findall(r"\{name=MPMA\d+ L=8 W=1 nf=1 mult=(\d+)", text)
    column = re.findall(r"\{name=MPMB\d+ L=8 W=1 nf=1 mult=(\d+)", text)
    assert len(mesh) == bias_trim.MESH_ROWS and set(mesh) == {str(bias_trim.MESH_WIDTH)}
    assert len(column) == bias_trim.COLUMN_ROWS and set(column) == {"1"}
    assert "lab=pms}" in text and "lab=mbs}" in text


def test_bit_ratios():
    mesh_lo = bias_trim.MESH_ROWS - bias_trim.MESH_BYPASS
    column_lo = bias_trim.COLUMN_ROWS - bias_trim.COLUMN_BYPASS
    width_lo = bias_trim.MESH_WIDTH / mesh_lo + 1 / column_lo
    width_hi = bias_trim.MESH_WIDTH / bias_trim.MESH_ROWS + 1 / bias_trim.COLUMN_ROWS
    trim1 = width_lo / (bias_trim.MESH_WIDTH / mesh_lo)
    trim2 = width_lo / width_hi
    assert abs(trim1 - 1.155) < 0.003
    assert abs(trim2 - 1.361) < 0.003
    unit = bias_trim.DAC_UNIT["L"] / bias_trim.DAC_BIT0_UNIT["L"]
    trim0 = 1 + unit * bias_trim.DAC_BIT0 / bias_trim.DAC_FIXED
    assert abs(trim0 - 1.075) < 0.002


def test_no_marker_appends(tmp_path):
    bare = tmp_path / "bare.sch"
    bare.write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    subprocess.run([sys.executable, os.path.join(ROOT, "cells", "bias_trim.py"), str(bare)],
                   check=True)
    text = bare.read_text()
    assert text.startswith("v {xschem")
    assert text.count(bias_trim.MARKER) == 1
