# ------------------------------------------------------------------------------------------
# test_sim_status.py: tests of the main job's exit status
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from sim_status import expected_rows, pending_keys, verdict  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MET = "row q, met on the schematic: 2.17 (at least 1.7, at most 2.3) at tt"
MISSED = "row node_loss, missed on the schematic: 6.0 % (at most 5) at tt"
NOT_RUN = "row q, not measured: 1 of 1 runs gave no value: at tt, magic did not start"


def test_all_met_passes():
    assert verdict(MET + "\nrow node_loss, met on the schematic: 1.3 % at tt", ["q", "node_loss"], set()) == []


def test_missed_row_passes_only_when_pending():
    assert verdict(MET + "\n" + MISSED, ["q", "node_loss"], {"node_loss"}) == []
    assert len(verdict(MET + "\n" + MISSED, ["q", "node_loss"], set())) == 1
    assert len(verdict(MET + "\n" + MISSED, ["q", "node_loss"], {"q"})) == 1


@pytest.mark.parametrize("log", ["", "ac tt: magic did not start\n", NOT_RUN, MET])
def test_nothing_measured_or_a_row_left_out_fails(log):
    assert verdict(log, ["q", "node_loss"], {"q", "node_loss"}) != []


def test_expected_rows_of_the_channel():
    rows = expected_rows(os.path.join(ROOT, "signoff", "golwen.toml"), ["ac", "power"])
    assert "q" in rows and "node_loss" in rows and "power" in rows
    assert "q_mismatch" not in rows          # a mismatch row
    assert "thd" not in rows                 # another bench


def test_pending_keys(tmp_path):
    p = tmp_path / "pending"
    p.write_text("golwen:spec:node_loss   6.0%\ngm_int:spec:gm_int_alone_g  bias\ncrossings-x  y\n")
    assert pending_keys(p) == {"node_loss"}


def test_command_exit_codes(tmp_path):
    log = tmp_path / "sim.log"
    pending = tmp_path / "pending"
    pending.write_text("golwen:spec:node_loss   6.0%\n")
    config = os.path.join(ROOT, "signoff", "golwen.toml")
    run = lambda: subprocess.run([sys.executable, "tools/sim_status.py", str(log), str(pending), config, "ac"],
                                 cwd=ROOT, capture_output=True, text=True).returncode
    log.write_text(MET + "\n" + MISSED + "\n")
    assert run() == 0
    log.write_text(NOT_RUN + "\n" + MISSED + "\n")
    assert run() == 1
    log.unlink()
    assert run() == 1
