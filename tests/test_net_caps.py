# ------------------------------------------------------------------------------------------
# test_net_caps.py: tests of the per-net extracted capacitance table
# ------------------------------------------------------------------------------------------
import pytest

from tools.net_caps import CapError, read_cell, cell_table, channel_table, read_channel, main

CELL = """* extracted
.subckt amp VDD VSS INP INN OUTP OUTN
X0 OUTP INP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
C0 INP VSS 2e-15
C1 INN VSS 1.5e-15
C2 INP INN 9e-15
C3 INN OUTP 0.5e-15
C4 OUTP VSS 1e-15
C5 OUTN VSS 2e-15
.ends
"""


def write(tmp_path, text, name="amp.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_pair_totals_leave_out_the_pair_coupling(tmp_path):
    name, ports, caps = read_cell(write(tmp_path, CELL))
    rows = {(r[1], r[2]): r for r in cell_table({name: (ports, caps)})}
    _, _, _, cp, cn, d = rows[("INP", "INN")]
    assert 1e15 * cp == pytest.approx(2.0) and 1e15 * cn == pytest.approx(2.0) and d == pytest.approx(0)
    _, _, _, cp, cn, d = rows[("OUTP", "OUTN")]
    assert 1e15 * cp == pytest.approx(1.5) and 1e15 * cn == pytest.approx(2.0)
    assert d == pytest.approx(25.0)


@pytest.mark.parametrize("p_fF,n_fF", [(1.0, 2.0), (2.0, 1.0)])
def test_difference_is_the_same_either_way_round(tmp_path, p_fF, n_fF):
    text = CELL.replace("C4 OUTP VSS 1e-15", f"C4 OUTP VSS {p_fF}e-15").replace("C5 OUTN VSS 2e-15", f"C5 OUTN VSS {n_fF}e-15")
    text = text.replace("C3 INN OUTP 0.5e-15\n", "")
    name, ports, caps = read_cell(write(tmp_path, text))
    rows = {(r[1], r[2]): r for r in cell_table({name: (ports, caps)})}
    assert rows[("OUTP", "OUTN")][5] == pytest.approx(50.0)


def test_channel_sums_the_cells_on_each_net(tmp_path):
    name, ports, caps = read_cell(write(tmp_path, CELL))
    chan = write(tmp_path, ".subckt ch VDD VSS A B\nx1 VDD VSS A B A B amp\nx2 VDD VSS B A X Y amp\nxz A B VSS other\n.ends\n", "ch.spice")
    (row,) = channel_table({name: (ports, caps)}, read_channel(chan), [("A", "B")])
    # x1: A holds INP and OUTP (2 + 1; INN-OUTP joins A to B), B holds INN and OUTN (1.5 + 2)
    # x2: A holds INN (1.5 + 0.5 to OUTP on X), B holds INP (2)
    assert 1e15 * row[2] == pytest.approx(3.0 + 2.0)
    assert 1e15 * row[3] == pytest.approx(3.5 + 2.0)


@pytest.mark.parametrize("bad", [".subckt amp A B\nC0 A B\n.ends\n", ".subckt amp A B\nC0 A B 1e-15x\n.ends\n",
                                 "C0 A B 1e-15\n", ".subckt amp A B\nC0 A B -1e-15\n.ends\n"])
def test_garbled_netlists_fail(tmp_path, bad):
    with pytest.raises(CapError):
        read_cell(write(tmp_path, bad))


def test_command_fails_on_an_empty_folder(tmp_path):
    assert main(["net_caps", str(tmp_path)]) == 1
