# ------------------------------------------------------------------------------------------
# test_results_table.py: tests of the README results table
# ------------------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import results_table  # noqa: E402


def test_spread_known():
    text = results_table.spread([38.0, 40.0, 42.0])
    assert text == "38 .. 42, mean 40, sigma 2 (3 samples)"


def test_spread_order_does_not_matter():
    assert results_table.spread([42.0, 38.0, 40.0]) == results_table.spread([38.0, 40.0, 42.0])


def test_spread_needs_two_samples():
    with pytest.raises(ZeroDivisionError):
        results_table.spread([40.0])


def test_sources():
    sch = {"amp_loop"}
    assert results_table.source("model", "model.dr_db", sch) == "model"
    assert results_table.source("model", "model.cm_shift_mv", sch) == "extracted, amp_loop schematic"
    assert results_table.source("blk_bias", schematic=sch) == "extracted"
    assert results_table.source("blk_amp_loop", schematic=sch) == "extracted, amp_loop schematic"
    assert results_table.source("ac", schematic=sch) == "extracted, amp_loop schematic"
    assert results_table.source("ac", schematic=set()) == "extracted"
    assert results_table.source("ac", schematic={"cint", "bias"}) == "extracted, bias and cint schematic"
    assert results_table.source("blk_bias", schematic={"bias", "amp_loop"}) == "schematic"
    assert results_table.source("blk_amp_loop", schematic={"bias"}) == "extracted, bias schematic"


def test_schematic_cells_from_a_configuration(tmp_path):
    cfg = tmp_path / "c.toml"
    cfg.write_text('[library]\ncells = ["bias", "cint", "gm_int"]\n[[cell]]\nname = "gm_int"\n'
                   'layout = "x.gds"\n[[cell]]\nname = "bias"\nlayout = ""\n')
    assert results_table.schematic_cells(cfg) == {"bias", "cint"}
