# ------------------------------------------------------------------------------------------
# test_measure.py: tests of the waveform measurements
# ------------------------------------------------------------------------------------------
"""Tests of Golwen's own waveform measurements (measure/): known answers, both orders where a
worst is picked, and inputs that must fail."""
import os
import subprocess
import sys

import numpy as np
import pytest

from measure.wave import (MeasureError, read_wrdata, thd_pct, selectivity_db, oscillation,
                          settle_time, tone_amplitude, mean_shift, flicker_corner, lock_error)
from measure.__main__ import run, startup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def uneven_time(t_stop, n, seed=1):
    """A time axis with uneven steps, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, n)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * t_stop / t[-1]


def write_wrdata(path, names, cols):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")


# ---- THD ----
@pytest.mark.parametrize("h2,h3,want", [(0.0, 0.01, 1.0), (0.0, 0.005, 0.5), (0.02, 0.01, 2.2360680)])
def test_thd_known(h2, h3, want):
    f0 = 1013.0
    t = uneven_time(15e-3, 60000)
    w = 2 * np.pi * f0 * t
    x = 0.06 * (np.sin(w) + h2 * np.sin(2 * w + 0.3) + h3 * np.sin(3 * w - 1.1)) + 0.002
    assert thd_pct(t, x, f0) == pytest.approx(want, rel=0.01)


def test_thd_wrong_frequency_is_not_the_answer():
    f0 = 1000.0
    t = uneven_time(15e-3, 60000)
    x = np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(6 * np.pi * f0 * t)
    assert thd_pct(t, x, f0) == pytest.approx(1.0, rel=0.01)
    assert abs(thd_pct(t, x, 2 * f0) - 1.0) > 0.5


def test_thd_record_too_short_fails():
    t = uneven_time(5e-3, 5000)
    with pytest.raises(MeasureError):
        thd_pct(t, np.sin(2 * np.pi * 1000 * t), 1000.0)


# ---- two-tone selectivity ----
def test_selectivity_sign_and_value():
    t = uneven_time(20e-3, 80000)
    vin = 0.02 * np.sin(2 * np.pi * 1e3 * t) + 0.02 * np.sin(2 * np.pi * 4e3 * t)
    vout = 0.02 * np.sin(2 * np.pi * 1e3 * t + 0.2) + 0.002 * np.sin(2 * np.pi * 4e3 * t - 1.0)
    assert selectivity_db(t, vin, vout, 1e3, 4e3, 10e-3, 20e-3) == pytest.approx(20.0, abs=0.05)
    # swapped tones give the opposite sign
    assert selectivity_db(t, vin, vout, 4e3, 1e3, 10e-3, 20e-3) == pytest.approx(-20.0, abs=0.05)


def test_tone_window_not_whole_periods_fails():
    t = uneven_time(20e-3, 20000)
    with pytest.raises(MeasureError):
        tone_amplitude(t, np.sin(2 * np.pi * 1e3 * t), 1e3, 10e-3, 19.5e-3)


# ---- oscillation envelope ----
def osc_record(f, a_final, tau, t_on, overshoot=0.0, ripple=0.0, t_stop=40e-3, offset=0.003,
               h2=0.0, drift=0.0):
    t = uneven_time(t_stop, 400000)
    te = np.clip(t - t_on, 0, None)
    env = a_final * (1 - np.exp(-te / tau)) + 0.005 * np.exp(-te / tau)
    env = env * (1 + overshoot * (te / (3 * tau)) * np.exp(1 - te / (3 * tau)))
    env = env * (1 + ripple * np.sin(2 * np.pi * 95.0 * t))
    env = env + drift * te / (t_stop - t_on)
    w = 2 * np.pi * f * t
    return t, env * (np.sin(w) + h2 * np.sin(2 * w + 0.4)) + offset


def test_oscillation_known():
    t, x = osc_record(980.0, 0.040, 2e-3, 1e-3)
    r = oscillation(t, x, 1e-3, 1000.0)
    assert r["amp_mv"] == pytest.approx(40.0, rel=0.01)
    assert r["fdev_pct"] == pytest.approx(2.0, abs=0.05)
    assert r["overshoot_pct"] < 0.5
    assert r["ripple_pct"] < 0.5
    # within 5% once 0.035 exp(-t/2ms) < 0.002: about 5.7 ms after TEST, to the cycle
    assert 5.0 < r["settle_ms"] < 7.0


@pytest.mark.parametrize("h2,want", [(0.0, 0.0), (0.026, 2.6), (0.013, 1.3)])
def test_oscillation_thd(h2, want):
    t, x = osc_record(1000.0, 0.040, 2e-3, 1e-3, h2=h2)
    r = oscillation(t, x, 1e-3, 1000.0)
    assert r["thd_pct"] == pytest.approx(want, abs=0.05)


@pytest.mark.parametrize("drift", [0.0008, -0.0008])
def test_oscillation_drift(drift):
    # a fast start, so that only the ramp moves the amplitude after settling: the first and last
    # ten cycles after settling lie about 28 ms apart on the 39 ms ramp (0.57 mV)
    t, x = osc_record(1000.0, 0.040, 0.3e-3, 1e-3, drift=drift)
    r = oscillation(t, x, 1e-3, 1000.0)
    assert 0.45 < r["drift_mv"] < 0.70
    t, x = osc_record(1000.0, 0.040, 0.3e-3, 1e-3)
    assert oscillation(t, x, 1e-3, 1000.0)["drift_mv"] < 0.05


def test_oscillation_slow_creep_needs_long_record():
    # 40 mV creeping to 45 mV over 400 ms: against the end of the record it enters the 5% band
    # (42.75 mV) 220 ms after TEST; a 40 ms record sees only 0.5 mV of the creep
    t, x = osc_record(1000.0, 0.040, 2e-3, 1e-3, t_stop=401e-3, drift=0.005)
    r = oscillation(t, x, 1e-3, 1000.0)
    assert r["amp_mv"] == pytest.approx(45.0, abs=0.1)
    assert 210.0 < r["settle_ms"] < 230.0
    keep = t <= 41e-3
    assert oscillation(t[keep], x[keep], 1e-3, 1000.0)["settle_ms"] < 10.0


def test_oscillation_overshoot():
    t, x = osc_record(1000.0, 0.040, 2e-3, 1e-3, overshoot=0.15)
    r = oscillation(t, x, 1e-3, 1000.0)
    assert 6.0 < r["overshoot_pct"] < 13.0
    # slower settling than the clean record
    t2, x2 = osc_record(1000.0, 0.040, 2e-3, 1e-3)
    assert r["settle_ms"] > oscillation(t2, x2, 1e-3, 1000.0)["settle_ms"]


def test_oscillation_ripple():
    t, x = osc_record(1000.0, 0.040, 2e-3, 1e-3, ripple=0.01)
    r = oscillation(t, x, 1e-3, 1000.0)
    assert r["ripple_pct"] == pytest.approx(2.0, abs=0.2)
    assert r["overshoot_pct"] < 1.5


def test_no_oscillation_fails():
    t = uneven_time(40e-3, 40000)
    x = 0.005 * np.exp(-t / 2e-3) * np.sin(2 * np.pi * 1000 * t)
    x[t > 10e-3] = 0.0
    with pytest.raises(MeasureError):
        oscillation(t, x, 1e-3, 1000.0)


def test_still_growing_fails():
    t, x = osc_record(1000.0, 0.040, 40e-3, 1e-3)
    with pytest.raises(MeasureError):
        oscillation(t, x, 1e-3, 1000.0)


# ---- settling ----
# ---- amplitude loop at lock ----
def lock_record(deficit, ripple_pp, f=1000.0, drift=0.0):
    t, x = osc_record(f, 0.040, 2e-3, 1e-3)
    i = deficit + 0.5 * ripple_pp * np.sin(4 * np.pi * f * t + 0.7) + drift * t / t[-1]
    return t, x, i


@pytest.mark.parametrize("deficit,ripple", [(0.1e-9, 0.04e-9), (0.2e-9, 0.01e-9), (0.05e-9, 0.05e-9)])
def test_lock_error_known(deficit, ripple):
    t, x, i = lock_record(deficit, ripple)
    e = lock_error(t, x, i, 1e-3)
    assert e["deficit"] == pytest.approx(deficit, rel=0.01)
    assert e["ripple"] == pytest.approx(ripple, rel=0.02)
    assert e["ratio"] == pytest.approx(ripple / deficit, rel=0.02)


def test_lock_error_reads_the_last_cycles_only():
    t, x, i = lock_record(0.1e-9, 0.02e-9)
    i = np.where(t < 20e-3, i + 2e-9, i)
    assert lock_error(t, x, i, 1e-3)["deficit"] == pytest.approx(0.1e-9, rel=0.01)


def test_lock_error_negative_deficit_fails():
    t, x, i = lock_record(0.1e-9, 0.02e-9)
    with pytest.raises(MeasureError):
        lock_error(t, x, -i, 1e-3)


def test_command_osc_prints_lock_figures(tmp_path):
    t, x, i = lock_record(0.12e-9, 0.03e-9)
    write_wrdata(str(tmp_path / "osc.dat"), ["vd", "idef"], [t, x, i])
    (tmp_path / "params.txt").write_text("f0 1000\nt_on 1e-3\n")
    figures = run("osc", str(tmp_path))
    assert figures["deficit_na"] == pytest.approx(0.12, rel=0.01)
    assert figures["ripple_na"] == pytest.approx(0.03, rel=0.02)
    assert figures["ripple_ratio"] == pytest.approx(0.25, rel=0.02)


def test_command_osc_without_deficit_column_fails(tmp_path):
    t, x, _ = lock_record(0.12e-9, 0.03e-9)
    write_wrdata(str(tmp_path / "osc.dat"), ["vd"], [t, x])
    (tmp_path / "params.txt").write_text("f0 1000\nt_on 1e-3\n")
    with pytest.raises(MeasureError):
        run("osc", str(tmp_path))


def test_settle_time_known_and_unsettled():
    t = uneven_time(20e-3, 20000)
    x = 1.2 - 0.5 * np.exp(-t / 1e-3)
    # 0.5 exp(-t/1ms) = 0.01 at t = ln(50) ms
    assert settle_time(t, x, 0.01, 1e-3) == pytest.approx(np.log(50) * 1e-3, rel=0.01)
    with pytest.raises(MeasureError):
        settle_time(t, 1.2 - 0.5 * np.exp(-t / 10e-3), 0.01, 1e-3)


# ---- files and the command ----
OP = {"cm_bp_op": 1.30, "cm_lp_op": 1.30, "idd_op": 1e-7, "vcm_op": 1.30}


def startup_record(t, tau_bp=0.5e-3, tau_lp=0.5e-3, tau_idd=0.2e-3, cm_end=1.30, idd_end=1e-7):
    return {"time": t,
            "cm_bp": cm_end - cm_end * np.exp(-t / tau_bp),
            "cm_lp": cm_end - cm_end * np.exp(-t / tau_lp),
            "idd": idd_end * (1 - np.exp(-t / tau_idd))}


def startup_files(folder, slow_zero):
    t = uneven_time(20e-3, 8000)
    for case in ("zero", "vdd"):
        r = startup_record(t, tau_bp=1.5e-3 if (case == "zero") == slow_zero else 0.5e-3)
        write_wrdata(os.path.join(folder, f"startup_{case}.dat"), ["cm_bp", "cm_lp", "idd"],
                     [t, r["cm_bp"], r["cm_lp"], r["idd"]])
    with open(os.path.join(folder, "params.txt"), "w") as f:
        f.writelines(f"{k} {v}\n" for k, v in OP.items())


@pytest.mark.parametrize("slow_zero", [True, False])
def test_startup_picks_the_worse_case_in_either_order(tmp_path, slow_zero):
    startup_files(str(tmp_path), slow_zero)
    r = run("startup", str(tmp_path))
    slow_ms = 1.5 * np.log(1.3 / 0.01)
    assert r["settle_ms"] == pytest.approx(slow_ms, rel=0.02)
    worse, better = ("settle_zero_ms", "settle_vdd_ms") if slow_zero else ("settle_vdd_ms", "settle_zero_ms")
    assert r[worse] > 2 * r[better]


@pytest.mark.parametrize("slowest,want_ms", [
    ("tau_bp", 2.0 * np.log(1.3 / 0.01)),
    ("tau_lp", 2.0 * np.log(1.3 / 0.01)),
    ("tau_idd", 2.0 * np.log(1 / 0.05)),
])
def test_startup_follows_the_slowest_signal(slowest, want_ms):
    t = uneven_time(20e-3, 8000)
    rec = startup_record(t, **{slowest: 2.0e-3})
    r = startup(OP, {"zero": rec, "vdd": startup_record(t)})
    assert r["settle_ms"] == pytest.approx(want_ms, rel=0.02)


def test_startup_dead_channel_fails():
    t = uneven_time(20e-3, 8000)
    dead = {"time": t, "cm_bp": np.zeros_like(t), "cm_lp": np.zeros_like(t), "idd": np.full_like(t, 1e-12)}
    with pytest.raises(MeasureError):
        startup(OP, {"zero": dead, "vdd": startup_record(t)})
    with pytest.raises(MeasureError):
        startup({"cm_bp_op": 0.0, "cm_lp_op": 0.0, "idd_op": 1e-12, "vcm_op": 1.30},
                {"zero": dead, "vdd": dead})


def test_startup_two_starts_ending_apart_fail():
    t = uneven_time(20e-3, 8000)
    with pytest.raises(MeasureError):
        startup(OP, {"zero": startup_record(t), "vdd": startup_record(t, cm_end=0.30)})


def test_startup_missing_operating_point_fails(tmp_path):
    startup_files(str(tmp_path), True)
    open(os.path.join(str(tmp_path), "params.txt"), "w").write("cm_bp_op 1.3\n")
    with pytest.raises(MeasureError):
        run("startup", str(tmp_path))


def thd_record(tmp_path, f0, t, x, bp_shift=0.0, lp_shift=0.0):
    """A thd.dat and params.txt as thd.sp writes them: common modes at 1.25 V before the tone,
    moved by the given shifts and rippling at 2 f0 during it."""
    ripple = 0.01 * np.cos(4 * np.pi * f0 * t)
    write_wrdata(str(tmp_path / "thd.dat"), ["vd", "cm_bp", "cm_lp"],
                 [t, x, 1.25 + bp_shift + ripple, 1.25 + lp_shift - ripple])
    (tmp_path / "params.txt").write_text(f"f0 {f0}\ncm_bp0 1.25\ncm_lp0 1.25\n")


def command(kind, folder):
    out = subprocess.run([sys.executable, "-m", "measure", kind, str(folder)], cwd=ROOT,
                         capture_output=True, text=True)
    figures = {}
    for line in out.stdout.splitlines():
        name, eq, value = line.split()
        assert eq == "="
        figures[name] = float(value)
    return out.returncode, figures, out.stderr


def test_command_thd_end_to_end(tmp_path):
    f0 = 990.0
    t = uneven_time(14e-3, 50000)
    x = np.sin(2 * np.pi * f0 * t) + 0.008 * np.sin(6 * np.pi * f0 * t)
    thd_record(tmp_path, f0, t, x)
    rc, figures, err = command("thd", tmp_path)
    assert rc == 0, err
    assert figures["thd_pct"] == pytest.approx(0.8, rel=0.01)
    assert figures["cm_shift_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("bp,lp", [(0.012, -0.004), (-0.004, 0.012), (-0.012, 0.0)])
def test_cm_shift_known_and_worst_either_node(tmp_path, bp, lp):
    f0 = 1010.0
    t = uneven_time(14e-3, 50000)
    thd_record(tmp_path, f0, t, np.sin(2 * np.pi * f0 * t), bp, lp)
    rc, figures, err = command("thd", tmp_path)
    assert rc == 0, err
    assert figures["cm_bp_shift_mv"] == pytest.approx(1e3 * abs(bp), abs=0.02)
    assert figures["cm_lp_shift_mv"] == pytest.approx(1e3 * abs(lp), abs=0.02)
    assert figures["cm_shift_mv"] == pytest.approx(12.0, abs=0.02)


def test_mean_shift_sign_and_window():
    f0 = 1000.0
    t = uneven_time(20e-3, 60000)
    # a step at 5 ms lies before the last ten periods, so only its final value counts
    x = 1.2 + 0.02 * (t > 5e-3) + 0.05 * np.sin(4 * np.pi * f0 * t)
    assert mean_shift(t, x, 1.2, f0) == pytest.approx(0.02, abs=1e-5)
    assert mean_shift(t, x, 1.24, f0) == pytest.approx(-0.02, abs=1e-5)
    with pytest.raises(MeasureError):
        mean_shift(t, x, 1.2, f0, periods=30)


@pytest.mark.parametrize("fc", [40.0, 120.0, 600.0])
def test_flicker_corner_known(fc):
    f = np.logspace(1, 4, 31)
    white = (30e-9) ** 2
    density = np.sqrt(white * (1 + fc / f))
    got, w, k = flicker_corner(f, density)
    assert got == pytest.approx(fc, rel=1e-6)
    assert w == pytest.approx(white, rel=1e-6)


def test_flicker_corner_uses_the_100_hz_point():
    f = np.logspace(1, 4, 31)
    density = np.sqrt((30e-9) ** 2 * (1 + 100.0 / f))
    base, _, _ = flicker_corner(f, density)
    raised = density.copy()
    raised[np.argmin(np.abs(f - 100.0))] *= 1.2
    assert flicker_corner(f, raised)[0] > 1.1 * base


def test_flicker_corner_bad_input_fails():
    f = np.logspace(1, 4, 31)
    density = 30e-9 * np.sqrt(1 + f / 1e3)
    with pytest.raises(MeasureError):
        flicker_corner(f, density)          # rising with frequency: no 1/f part
    with pytest.raises(MeasureError):
        flicker_corner(f[:15], density[:15])  # no 1 kHz or 10 kHz point
    bad = np.sqrt((30e-9) ** 2 * (1 + 100.0 / f))
    bad[10] = -1.0
    with pytest.raises(MeasureError):
        flicker_corner(f, bad)


def test_command_flicker(tmp_path):
    f = np.logspace(1, 4, 31)
    density = np.sqrt((30e-9) ** 2 * (1 + 110.0 / f))
    with open(tmp_path / "noise.dat", "w") as out:
        out.write("frequency vn\n")
        for a, b in zip(f, density):
            out.write(f"{a:.9e} {b:.9e}\n")
    rc, figures, err = command("flicker", tmp_path)
    assert rc == 0, err
    assert figures == {"fc_hz": pytest.approx(110.0, rel=1e-4)}
    (tmp_path / "noise.dat").write_text("frequency vn\n1 2\n")
    rc, figures, _ = command("flicker", tmp_path)
    assert rc != 0 and figures == {}


@pytest.mark.parametrize("damage", ["missing", "header", "number", "params", "cm", "columns", "none"])
def test_garbled_input_fails(tmp_path, damage):
    t = uneven_time(14e-3, 5000)
    thd_record(tmp_path, 1000.0, t, np.sin(2 * np.pi * 1e3 * t))
    p = tmp_path / "thd.dat"
    lines = p.read_text().splitlines()
    if damage == "missing":
        p.unlink()
    elif damage == "header":
        p.write_text("\n".join(["time"] + lines[1:]) + "\n")
    elif damage == "number":
        lines[100] = lines[100].replace("e", "x", 1)
        p.write_text("\n".join(lines) + "\n")
    elif damage == "params":
        (tmp_path / "params.txt").write_text("f0 one-kilohertz\ncm_bp0 1.25\ncm_lp0 1.25\n")
    elif damage == "cm":
        (tmp_path / "params.txt").write_text("f0 1000\ncm_bp0 1.25\n")
    elif damage == "columns":
        lines[50] = lines[50] + " 1.0"
        p.write_text("\n".join(lines) + "\n")
    out = subprocess.run([sys.executable, "-m", "measure", "thd", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True)
    if damage == "none":
        assert out.returncode == 0, out.stderr
    else:
        assert out.returncode != 0
        assert out.stdout.strip() == ""


def test_missing_param_fails(tmp_path):
    (tmp_path / "params.txt").write_text("f_pass 1000\n")
    with pytest.raises(MeasureError):
        run("tone", str(tmp_path))


# ---- loop margins ----
def write_loop(path, f, t):
    with open(path, "w") as fo:
        fo.write("frequency tr ti\n")
        for fi, ti in zip(f, t):
            fo.write(f"{fi:.9e} {ti.real:.9e} {ti.imag:.9e}\n")


def two_pole_loop(f, a0, p1, p2, sign=1.0):
    s = 1j * f
    return sign * a0 / ((1 + s / p1) * (1 + s / p2))


def test_loop_margin_known():
    # a0 = 1000, poles 1 Hz and 10 kHz: unity gain near 1 kHz where the phase is -90 - 5.7
    from measure.loop import loop_margin
    f = np.logspace(-1, 7, 801)
    t = two_pole_loop(f, 1000.0, 1.0, 1e4)
    r = loop_margin(f, t.real, t.imag)
    w = np.abs(two_pole_loop(np.array([r["ugf_hz"]]), 1000.0, 1.0, 1e4))[0]
    assert abs(w - 1) < 0.01
    want = 180 - np.degrees(np.arctan(r["ugf_hz"] / 1.0) + np.arctan(r["ugf_hz"] / 1e4))
    assert abs(r["pm_deg"] - want) < 0.2
    assert 80 < r["pm_deg"] < 90 and 900 < r["ugf_hz"] < 1100
    assert abs(r["dcgain_db"] - 60) < 0.1 and r["dc_positive"] == 0


def test_loop_margin_second_pole_near_unity_gain():
    from measure.loop import loop_margin
    f = np.logspace(-1, 7, 801)
    t = two_pole_loop(f, 1000.0, 1.0, 1e3)
    r = loop_margin(f, t.real, t.imag)
    assert 45 < r["pm_deg"] < 55


def test_loop_margin_positive_feedback_is_zero():
    # the same loop with its sign reversed: the phase starts at 180 and a wrap would show 84 deg
    from measure.loop import loop_margin
    f = np.logspace(-1, 7, 801)
    t = two_pole_loop(f, 1000.0, 1.0, 1e4, sign=-1.0)
    r = loop_margin(f, t.real, t.imag)
    assert r["dc_positive"] == 1 and r["pm_deg"] == 0


def test_loop_margin_gain_below_one_is_zero():
    from measure.loop import loop_margin
    f = np.logspace(-1, 7, 801)
    t = two_pole_loop(f, 0.5, 1.0, 1e4)
    r = loop_margin(f, t.real, t.imag)
    assert r["pm_deg"] == 0 and r["ugf_hz"] == 0 and r["dcgain_db"] < 0


def test_loop_margin_sweep_too_short_fails():
    from measure.loop import loop_margin
    f = np.logspace(-1, 2, 100)
    t = two_pole_loop(f, 1000.0, 1.0, 1e4)
    with pytest.raises(MeasureError):
        loop_margin(f, t.real, t.imag)


@pytest.mark.parametrize("bp_pm_first", [True, False])
def test_command_loop_cm_picks_the_worse_loop_either_order(tmp_path, bp_pm_first):
    f = np.logspace(-1, 7, 801)
    good = two_pole_loop(f, 1000.0, 1.0, 1e4)
    poor = two_pole_loop(f, 1000.0, 1.0, 1e3)
    files = {"bp": good, "lp": poor} if bp_pm_first else {"bp": poor, "lp": good}
    for name, t in files.items():
        write_loop(tmp_path / f"loop_{name}.dat", f, t)
    (tmp_path / "params.txt").write_text("op_cm_bp_mv 1.5\nop_cm_lp_mv -2.0\n")
    r = run("loop_cm", str(tmp_path))
    assert 45 < r["pm_deg"] < 55
    assert r["pm_deg"] == min(r["pm_bp_deg"], r["pm_lp_deg"])
    assert r["pm_bp_deg"] > 80 if bp_pm_first else r["pm_lp_deg"] > 80


def test_command_loop_cm_missing_loop_fails(tmp_path):
    f = np.logspace(-1, 7, 801)
    t = two_pole_loop(f, 1000.0, 1.0, 1e4)
    write_loop(tmp_path / "loop_bp.dat", f, t)
    (tmp_path / "params.txt").write_text("op_cm_bp_mv 1.5\nop_cm_lp_mv -2.0\n")
    with pytest.raises((MeasureError, OSError)):
        run("loop_cm", str(tmp_path))


@pytest.mark.parametrize("cm_err,ok", [(25.0, True), (-25.0, True), (45.0, False), (-45.0, False)])
def test_command_loop_gives_no_margin_at_a_latched_operating_point(tmp_path, cm_err, ok):
    # a loop gain taken where the node CM is far from VCM is not the working loop's
    f = np.logspace(-1, 7, 801)
    t = two_pole_loop(f, 1000.0, 1.0, 1e4)
    write_loop(tmp_path / "loop.dat", f, t)
    (tmp_path / "params.txt").write_text(f"op_cm_mv {cm_err}\n")
    r = run("loop", str(tmp_path))
    if ok:
        assert 80 < r["pm_deg"] < 90 and r["op_latched"] == 0
    else:
        assert r["pm_deg"] == 0 and r["op_latched"] == 1 and r["ugf_hz"] == 0


# ---- reading wrdata ----
def test_read_wrdata_repeated_time_keeps_the_later_row(tmp_path):
    t = list(np.linspace(0, 1e-3, 20))
    x = list(np.arange(20.0))
    t.insert(10, t[10])
    x.insert(10, -5.0)
    write_wrdata(tmp_path / "r.dat", ["x"], [t, x])
    d = read_wrdata(tmp_path / "r.dat")
    assert len(d["time"]) == 20 and np.all(np.diff(d["time"]) > 0)
    assert -5.0 not in d["x"] and d["x"][10] == 10.0


def test_read_wrdata_falling_time_fails(tmp_path):
    t = list(np.linspace(0, 1e-3, 20))
    t[10], t[11] = t[11], t[10]
    write_wrdata(tmp_path / "r.dat", ["x"], [t, list(np.arange(20.0))])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "r.dat")
