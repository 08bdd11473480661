# ------------------------------------------------------------------------------------------
# test_model.py: the channel model on cases with known answers
# ------------------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.bench import interpolate_level, cm_shift_at_level
from model.channel import Channel, ModelError, NodeLoad, Transconductor, dynamic_range_db, thd_of_period
from model.runner import Job, RunError, read_table


def linear_tc(g, g_out=0.0, white=0.0, flicker=0.0):
    def current(vin, vout):
        vin, vout = np.broadcast_arrays(np.asarray(vin, float), np.asarray(vout, float))
        return g * vin - g_out * vout, g * np.ones_like(vin), -g_out * np.ones_like(vin)
    return Transconductor(current=current, input_current=zero, white=white, flicker=flicker,
                          vin_range=10.0, vout_range=10.0)


def tanh_tc(i_tail, v_l):
    def current(vin, vout):
        vin, vout = np.broadcast_arrays(np.asarray(vin, float), np.asarray(vout, float))
        x = np.tanh(vin / v_l)
        return i_tail * x, i_tail / v_l * (1 - x * x), np.zeros_like(vin)
    return Transconductor(current=current, input_current=zero, white=0.0, flicker=0.0,
                          vin_range=10.0, vout_range=10.0)


def zero(vin, vout):
    z = np.zeros(np.broadcast(np.asarray(vin), np.asarray(vout)).shape)
    return z, z, z


C = 24e-12
G = 150e-9


def biquad(gq=75e-9, g1=G, g2=G, loss=0.0, c1=C, c2=C):
    return Channel(g1=linear_tc(g1), g2=linear_tc(g2), gq=linear_tc(gq), c1=c1, c2=c2,
                   loads1=[NodeLoad(conductance=loss)])


# ---- small signal ----
def test_biquad_f0_q_gain():
    pk = biquad().peak()
    assert pk["f0"] == pytest.approx(G / (2 * math.pi * C), rel=2e-3)
    assert pk["q"] == pytest.approx(2.0, rel=5e-3)
    assert pk["gain"] == pytest.approx(1.0, rel=1e-3)


def test_node_loss_lowers_gain_and_q():
    pk = biquad(loss=7.5e-9).peak()
    assert pk["gain"] == pytest.approx(75 / 82.5, rel=2e-3)
    assert pk["q"] == pytest.approx(150 / 82.5, rel=5e-3)


def test_factor_of_two_in_c_moves_f0():
    assert biquad(c1=2 * C, c2=2 * C).peak()["f0"] == pytest.approx(G / (4 * math.pi * C), rel=2e-3)


def test_named_conductances_from_slopes():
    p = biquad(gq=70e-9, g1=160e-9, g2=140e-9, loss=3e-9).linear()
    assert p == pytest.approx({"G1": 160e-9, "G2": 140e-9, "GQ": 70e-9, "g1": 3e-9, "g2": 0.0}, abs=1e-15)


def test_swapped_feedback_sign_fails():
    with pytest.raises(ModelError):
        biquad(g1=-G).peak()


# ---- large signal ----
def tanh_thd_closed_form(a):
    """tanh(a sin) to fifth order: h1 = a - a^3/4 + a^5/12, h3 = a^3/12 - a^5/24, h5 = a^5/120."""
    h1 = a - a ** 3 / 4 + a ** 5 / 12
    h3 = a ** 3 / 12 - a ** 5 / 24
    h5 = a ** 5 / 120
    return 100 * math.hypot(h3, h5) / h1


def test_thd_of_tanh_period():
    theta = 2 * math.pi * np.arange(256) / 256
    a = 0.2
    assert thd_of_period(np.tanh(a * np.sin(theta))) == pytest.approx(tanh_thd_closed_form(a), rel=2e-3)
    assert thd_of_period(np.sin(theta)) < 1e-10


def test_thd_of_garbled_period_fails():
    with pytest.raises(ModelError):
        thd_of_period(np.array([0.0, np.nan] * 20))
    with pytest.raises(ModelError):
        thd_of_period(np.zeros(64))


def test_harmonic_balance_tanh_pair_into_resistor():
    # GQ linear and strong (BP follows the input), G1 absent, G2 a tanh pair into 1 uS on a
    # small C: LP is tanh of the input at 1 kHz
    v_l, i_tail, g_load = 0.1, 50e-9, 1e-6
    ch = Channel(g1=linear_tc(0.0), g2=tanh_tc(i_tail, v_l), gq=linear_tc(1e-6), c1=1e-12, c2=1e-12,
                 loads2=[NodeLoad(conductance=g_load)])
    amplitude = 0.02
    _, v1, v2 = ch.steady_state(amplitude, 1e3)
    assert np.max(np.abs(v1)) == pytest.approx(amplitude, rel=1e-3)
    assert np.max(np.abs(v2)) == pytest.approx(i_tail / g_load * math.tanh(amplitude / v_l), rel=2e-3)
    assert thd_of_period(v2) == pytest.approx(tanh_thd_closed_form(amplitude / v_l), rel=1e-2)


def test_linear_channel_has_no_distortion():
    assert biquad().thd_pct(0.2) < 1e-6


def test_thd_level_of_tanh_channel():
    tc = tanh_tc(G * 0.3, 0.3)
    ch = Channel(g1=tc, g2=tc, gq=tanh_tc(75e-9 * 0.3, 0.3), c1=C, c2=C)
    level = ch.thd_level()
    assert ch.thd_pct(level) == pytest.approx(1.0, rel=1e-3)
    assert ch.thd_pct(level / 2) < 0.5


def test_table_edge_is_not_extrapolated():
    tc = linear_tc(G)
    tc.vin_range = 0.05
    ch = Channel(g1=tc, g2=tc, gq=linear_tc(75e-9), c1=C, c2=C)
    with pytest.raises(ModelError):
        ch.thd_pct(0.2)


# ---- noise and dynamic range ----
def test_noise_of_white_gq_alone():
    # only GQ noisy: input-referred noise is S times the bandpass's noise bandwidth, pi f0 / 2Q
    s = (100e-9) ** 2
    ch = Channel(g1=linear_tc(G), g2=linear_tc(G), gq=linear_tc(75e-9, white=s), c1=C, c2=C)
    f0 = ch.peak()["f0"]
    full = math.sqrt(s * math.pi * f0 / (2 * 2.0))
    assert ch.input_noise() == pytest.approx(full, rel=0.03)


def test_dynamic_range_known_case():
    assert dynamic_range_db(0.3, 100e-6) == pytest.approx(20 * math.log10(0.3 / math.sqrt(2) / 100e-6), abs=1e-9)
    assert dynamic_range_db(0.3, 100e-6) == pytest.approx(66.53, abs=0.01)
    with pytest.raises(ModelError):
        dynamic_range_db(0.3, 0.0)


def test_interpolated_level_follows_measured_exponent():
    law = lambda a: 1.0 * (a / 0.25) ** 2.5
    pts = [(0.2, law(0.2)), (0.3, law(0.3))]
    for order in (pts, pts[::-1]):
        level, exponent = interpolate_level(order)
        assert level == pytest.approx(0.25, rel=1e-9)
        assert exponent == pytest.approx(2.5, rel=1e-9)


def test_interpolated_level_takes_the_nearest_bracket():
    law = lambda a: (a / 0.25) ** 2
    pts = [(0.1, law(0.1)), (0.24, law(0.24)), (0.26, law(0.26)), (0.4, 3 * law(0.4))]
    assert interpolate_level(pts)[0] == pytest.approx(0.25, rel=1e-9)


def test_interpolated_level_never_extrapolates():
    with pytest.raises(ModelError):
        interpolate_level([(0.1, 0.2), (0.2, 0.6)])
    with pytest.raises(ModelError):
        interpolate_level([(0.1, -0.2), (0.3, 2.0)])


# ---- bench outputs ----
def write_grid(path, f, vin=np.linspace(-0.2, 0.2, 21), vout=np.linspace(-0.2, 0.2, 5)):
    lines = ["vin vout iout iin"]
    for vo in vout:
        for vi in vin:
            lines.append(f"{vi:.6e} {vo:.6e} {f(vi, vo):.9e} {0.0:.3e}")
    path.write_text("\n".join(lines) + "\n")


def write_noise(path, white, flicker):
    f = np.geomspace(10, 1e5, 41)
    path.write_text("frequency vn\n" + "\n".join(f"{x:.6e} {math.sqrt(white + flicker / x):.6e}" for x in f) + "\n")


def test_transconductor_from_bench_files(tmp_path):
    write_grid(tmp_path / "iv.dat", lambda vi, vo: 40e-9 * math.tanh(vi / 0.3) - 2e-9 * vo)
    write_noise(tmp_path / "noise.dat", 1e-12, 1e-10)
    tc = blocks.transconductor(tmp_path)
    i, di, do = tc.current(np.array([0.0]), np.array([0.0]))
    assert di[0] == pytest.approx(40e-9 / 0.3, rel=1e-3)
    assert do[0] == pytest.approx(-2e-9, rel=1e-3)
    assert (tc.white, tc.flicker) == pytest.approx((1e-12, 1e-10), rel=1e-3)
    assert tc.vin_range == pytest.approx(0.2)


def test_missing_bench_output_fails(tmp_path):
    write_noise(tmp_path / "noise.dat", 1e-12, 1e-10)
    with pytest.raises(RunError):
        blocks.transconductor(tmp_path)


def test_garbled_bench_output_fails(tmp_path):
    write_grid(tmp_path / "iv.dat", lambda vi, vo: vi)
    text = (tmp_path / "iv.dat").read_text().splitlines()
    text[5] = "0.1 0.2 nonsense 0"
    (tmp_path / "iv.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(RunError):
        read_table(tmp_path / "iv.dat", ["vin", "vout", "iout", "iin"])


def test_incomplete_sweep_fails(tmp_path):
    write_grid(tmp_path / "iv.dat", lambda vi, vo: vi)
    text = (tmp_path / "iv.dat").read_text().splitlines()
    (tmp_path / "iv.dat").write_text("\n".join(text[:-3]) + "\n")
    write_noise(tmp_path / "noise.dat", 1e-12, 1e-10)
    with pytest.raises(ModelError):
        blocks.transconductor(tmp_path)


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(nonexistent)\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    with pytest.raises(RunError):
        Job("bad", deck, tmp_path).run(header, header)


def test_unparsed_figure_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled figure\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"x_v = abc\"\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    with pytest.raises(RunError):
        Job("garbled", deck, tmp_path).run(header, header)


# ---- common-mode shift at the transistors' level ----
def test_cm_shift_takes_the_bracketing_runs_only():
    points = [(0.06, 0.06), (0.2, 0.7), (0.25, 1.3), (0.3, 2.0)]
    shifts = {0.06: {"cm_bp_shift_mv": 0.5, "cm_lp_shift_mv": 0.4},
              0.2: {"cm_bp_shift_mv": 3.0, "cm_lp_shift_mv": 4.5},
              0.25: {"cm_bp_shift_mv": 4.0, "cm_lp_shift_mv": 2.0},
              0.3: {"cm_bp_shift_mv": 9.0, "cm_lp_shift_mv": 9.0}}
    got = cm_shift_at_level(points, shifts)
    assert got == {"cm_bp_shift_mv": 4.0, "cm_lp_shift_mv": 4.5}
    # the same runs listed in the other order give the same worst
    assert cm_shift_at_level(list(reversed(points)), shifts) == got


def test_cm_shift_without_its_run_fails():
    points = [(0.2, 0.7), (0.25, 1.3)]
    with pytest.raises(ModelError):
        cm_shift_at_level(points, {0.2: {"cm_bp_shift_mv": 1.0}})
    with pytest.raises(ModelError):
        cm_shift_at_level(points, {0.2: {"cm_bp_shift_mv": 1.0}, 0.25: {"cm_bp_shift_mv": float("nan")}})
    with pytest.raises(ModelError):
        cm_shift_at_level([(0.2, 0.7), (0.25, 0.9)], {0.2: {}, 0.25: {}})
