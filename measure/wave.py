# ------------------------------------------------------------------------------------------
# wave.py: measurements on transient waveforms
# ------------------------------------------------------------------------------------------
"""Waveform measurements on transient results (time in s, volts or amps)."""
import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure asked for."""


def read_wrdata(path, rising=True):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    Returns a dict of name -> array, the first column under 'time'. A nested dc sweep repeats
    its scale, so it is read with rising=False."""
    with open(path) as f:
        head = f.readline().split()
        if len(head) < 2:
            raise MeasureError(f"{path}: no header line of vector names")
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(head):
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(head)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line.strip()!r}")
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if rising:
        step = np.diff(data[:, 0])
        if np.any(step < 0):
            raise MeasureError(f"{path}: time is not increasing")
        # A step shorter than the written digits repeats a time: keep the later row.
        data = data[np.append(step > 0, True)]
    out = {name: data[:, i] for i, name in enumerate(head)}
    out["time"] = data[:, 0]
    return out


def _window(t, x, t_start, t_stop, points):
    if t_start < t[0] - 1e-12 or t_stop > t[-1] + 1e-12 or t_stop <= t_start:
        raise MeasureError(f"window {t_start:g}..{t_stop:g} s outside the record {t[0]:g}..{t[-1]:g} s")
    tu = t_start + (t_stop - t_start) * np.arange(points) / points
    return tu, np.interp(tu, t, x)


def tone_amplitude(t, x, freq, t_start, t_stop, points_per_period=256):
    """Peak amplitude of the component at freq over a window holding whole periods of it."""
    if freq <= 0:
        raise MeasureError("frequency must be positive")
    periods = (t_stop - t_start) * freq
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"window holds {periods:g} periods of {freq:g} Hz, not a whole number")
    n = int(round(periods)) * points_per_period
    tu, xu = _window(t, x, t_start, t_stop, n)
    xu = xu - xu.mean()
    return 2.0 * abs(np.dot(xu, np.exp(-2j * np.pi * freq * (tu - t_start)))) / n


def thd_pct(t, x, f0, periods=10, harmonics=9):
    """THD in % over the last `periods` whole periods of f0: harmonics 2..harmonics over the
    fundamental, by projection on each harmonic."""
    if f0 <= 0:
        raise MeasureError("f0 must be positive")
    t_stop = t[-1]
    t_start = t_stop - periods / f0
    a1 = tone_amplitude(t, x, f0, t_start, t_stop)
    if a1 <= 0:
        raise MeasureError("no fundamental")
    hs = [tone_amplitude(t, x, k * f0, t_start, t_stop) for k in range(2, harmonics + 1)]
    return 100.0 * float(np.sqrt(np.sum(np.square(hs)))) / a1


def selectivity_db(t, x_in, x_out, f_pass, f_stop, t_start, t_stop):
    """Gain at f_pass over gain at f_stop, in dB, from one two-tone record."""
    gp = tone_amplitude(t, x_out, f_pass, t_start, t_stop) / tone_amplitude(t, x_in, f_pass, t_start, t_stop)
    gs = tone_amplitude(t, x_out, f_stop, t_start, t_stop) / tone_amplitude(t, x_in, f_stop, t_start, t_stop)
    if gp <= 0 or gs <= 0:
        raise MeasureError("a tone is missing from the output")
    return 20.0 * np.log10(gp / gs)


def rising_crossings(t, x):
    """Times where x crosses zero upwards, linearly interpolated."""
    idx = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def cycle_amplitudes(t, x):
    """Per-cycle peak amplitudes ((max - min) / 2 between rising zero crossings) and each
    cycle's end time. The DC of the last quarter of the record is removed first."""
    x = x - np.mean(x[t >= t[0] + 0.75 * (t[-1] - t[0])])
    tc = rising_crossings(t, x)
    amps, ends = [], []
    for a, b in zip(tc[:-1], tc[1:]):
        seg = x[(t >= a) & (t <= b)]
        if seg.size < 2:
            raise MeasureError("too few samples in a cycle")
        amps.append((seg.max() - seg.min()) / 2.0)
        ends.append(b)
    return np.array(amps), np.array(ends), tc


def oscillation(t, x, t_on, f_ref, band=0.05, last=10):
    """Test-mode figures from the differential output after TEST rises at t_on:
    settle_ms (from t_on until every later cycle amplitude stays within +-band of the final one),
    amp_mv (final peak amplitude: mean of the last `last` cycles), ripple_pct (peak-to-peak
    spread of the last cycles over their mean), overshoot_pct (largest cycle amplitude over the
    final, less 1), freq_hz (over the last cycles), fdev_pct (against f_ref), drift_mv (the mean
amplitude of the last cycles against that of the first cycles after settling) and thd_pct (over
the last cycles, at the oscillation's own frequency)."""
    if f_ref <= 0:
        raise MeasureError("reference frequency must be positive")
    sel = t >= t_on
    amps, ends, tc = cycle_amplitudes(t[sel], x[sel])
    if amps.size < 2 * last:
        raise MeasureError(f"only {amps.size} cycles after test mode began; no steady oscillation")
    tail = amps[-last:]
    a_f = float(np.mean(tail))
    if a_f <= 0:
        raise MeasureError("no amplitude")
    outside = np.nonzero(np.abs(amps - a_f) > band * a_f)[0]
    if outside.size and outside[-1] >= amps.size - last:
        raise MeasureError("amplitude still outside the band in the last cycles: not settled")
    settle = (ends[outside[-1]] - t_on) if outside.size else 0.0
    f_osc = last / (tc[-1] - tc[-1 - last])
    after = amps[ends > t_on + settle]
    if after.size < 2 * last:
        raise MeasureError(f"only {after.size} cycles after settling; too few to show drift")
    drift = abs(float(np.mean(after[-last:])) - float(np.mean(after[:last])))
    return {
        "drift_mv": 1e3 * drift,
        "thd_pct": thd_pct(t[sel], x[sel], f_osc, periods=last),
        "settle_ms": 1e3 * settle,
        "amp_mv": 1e3 * a_f,
        "ripple_pct": 100.0 * float(tail.max() - tail.min()) / a_f,
        "overshoot_pct": 100.0 * max(0.0, float(amps.max()) / a_f - 1.0),
        "freq_hz": f_osc,
        "fdev_pct": 100.0 * abs(f_osc - f_ref) / f_ref,
    }


def lock_error(t, x, i_def, t_on, last=10):
    """Deficit current of the amplitude loop at lock, over the last `last` cycles of the
    differential output x: deficit (its mean, A), ripple (its peak-to-peak, A) and their ratio.
    The deficit is a diode's current, so a mean at or below zero means a dead loop or a probe of
    the wrong sign."""
    sel = t >= t_on
    ts, xs = t[sel], x[sel]
    tc = rising_crossings(ts, xs - np.mean(xs[ts >= ts[0] + 0.75 * (ts[-1] - ts[0])]))
    if tc.size < last + 1:
        raise MeasureError(f"only {max(tc.size - 1, 0)} cycles after test mode began")
    win = (t >= tc[-1 - last]) & (t <= tc[-1])
    i = i_def[win]
    if i.size < 4 * last:
        raise MeasureError("too few samples of the deficit current in the last cycles")
    deficit = float(np.mean(i))
    if deficit <= 0:
        raise MeasureError(f"deficit current at lock is {deficit:.3g} A, not positive")
    ripple = float(i.max() - i.min())
    return {"deficit": deficit, "ripple": ripple, "ratio": ripple / deficit}


def settle_time(t, x, tol, final_span):
    """Last time at which x lies farther than tol from its final value (its mean over the last
    final_span seconds). Raises if the record ends unsettled: the final span wanders by more than
    tol, or its mean has moved by more than tol/4 from the span before it."""
    if final_span <= 0 or final_span >= t[-1] - t[0]:
        raise MeasureError("final span must be inside the record")
    fin = t >= t[-1] - final_span
    before = (t >= t[-1] - 2 * final_span) & ~fin
    xf = float(np.mean(x[fin]))
    if np.any(np.abs(x[fin] - xf) > tol) or abs(xf - float(np.mean(x[before]))) > tol / 4:
        raise MeasureError("the record ends before it settles")
    out = np.nonzero(np.abs(x - xf) > tol)[0]
    if out.size == 0:
        return float(t[0])
    k = out[-1]
    return float(t[min(k + 1, t.size - 1)])


def mean_shift(t, x, x0, f0, periods=10):
    """Mean of x over the last `periods` whole periods of f0, less its zero-signal value x0."""
    if f0 <= 0:
        raise MeasureError("f0 must be positive")
    t_stop = t[-1]
    _, xu = _window(t, x, t_stop - periods / f0, t_stop, periods * 256)
    return float(np.mean(xu)) - x0


def flicker_corner(f, density, points=(100.0, 1e3, 1e4)):
    """Corner of a noise density whose square is W + K/f, fitted at three frequencies by least
    squares on the relative error. Returns (fc, W, K) with fc = K/W in Hz."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    s = []
    for fp in points:
        k = np.nonzero(np.abs(f / fp - 1) < 0.01)[0]
        if k.size == 0:
            raise MeasureError(f"no noise point at {fp:g} Hz")
        if not density[k[0]] > 0:
            raise MeasureError(f"noise density at {fp:g} Hz is not positive")
        s.append(density[k[0]] ** 2)
    s = np.array(s)
    x = 1.0 / np.array(points)
    a = np.column_stack([1.0 / s, x / s])
    (white, k_flicker), *_ = np.linalg.lstsq(a, np.ones_like(s), rcond=None)
    if white <= 0 or k_flicker <= 0:
        raise MeasureError(f"density^2 = W + K/f does not fit: W {white:.3g}, K {k_flicker:.3g}")
    return float(k_flicker / white), float(white), float(k_flicker)
