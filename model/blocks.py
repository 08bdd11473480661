# ------------------------------------------------------------------------------------------
# blocks.py: the model's blocks from their benches' outputs
# ------------------------------------------------------------------------------------------
"""Each block bench leaves iv.dat (wrdata: vin vout iout iin, a dc sweep of vin inside vout, or
vin iin for a one-port) and noise.dat (frequency vn, input-referred V/sqrt(Hz))."""
import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from .channel import ModelError, NodeLoad, Transconductor
from .runner import RunError, read_table

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def grid(table):
    """A dc sweep of vin inside vout as a (vout, vin) grid."""
    vin, vout = table["vin"], table["vout"]
    xs = np.unique(np.round(vin, 9))
    ys = np.unique(np.round(vout, 9))
    if len(xs) * len(ys) != len(vin) or len(xs) < 8 or len(ys) < 4:
        raise ModelError(f"the sweep is not a full grid ({len(vin)} points, {len(xs)} x {len(ys)})")
    order = np.lexsort((vin, vout))
    shape = (len(ys), len(xs))
    return xs, ys, order, shape


def surface(xs, ys, values):
    spline = RectBivariateSpline(xs, ys, values.T, kx=3, ky=3, s=0)

    def f(vin, vout):
        vin, vout = np.broadcast_arrays(np.asarray(vin, float), np.asarray(vout, float))
        return (spline.ev(vin, vout), spline.ev(vin, vout, dx=1), spline.ev(vin, vout, dy=1))
    return f


def noise_fit(path):
    """White and flicker parts of an input-referred density, S = W + K / f, fitted over the
    band in relative terms."""
    t = read_table(path, ["frequency", "vn"])
    f, s = t["frequency"], t["vn"] ** 2
    keep = (f >= 10) & (f <= 100e3)
    if np.count_nonzero(keep) < 5 or np.any(s[keep] <= 0):
        raise ModelError(f"{path}: too few noise points")
    f, s = f[keep], s[keep]
    a = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise ModelError(f"{path}: the noise is not white plus flicker (W {white:.3g}, K {flicker:.3g})")
    return float(white), float(flicker)


def transconductor(folder):
    t = read_table(folder / "iv.dat", ["vin", "vout", "iout", "iin"])
    xs, ys, order, shape = grid(t)
    iout = t["iout"][order].reshape(shape)
    iin = t["iin"][order].reshape(shape)
    white, flicker = noise_fit(folder / "noise.dat")
    return Transconductor(current=surface(xs, ys, iout), input_current=surface(xs, ys, iin),
                          white=white, flicker=flicker,
                          vin_range=float(min(-xs[0], xs[-1])), vout_range=float(min(-ys[0], ys[-1])))


def one_port(folder):
    t = read_table(folder / "iv.dat", ["vin", "iin"])
    v, i = t["vin"], t["iin"]
    if len(v) < 8 or np.any(np.diff(v) <= 0):
        raise ModelError(f"{folder / 'iv.dat'}: not a rising sweep")
    spline = CubicSpline(v, i)
    return NodeLoad(current=lambda x: (spline(x), spline(x, 1)), v_range=float(min(-v[0], v[-1])))


def scaled(tc, ratio):
    """A weak-inversion pair at `ratio` times the current: the transfer scales with it, the
    white input-referred density goes as 1 / current and the flicker part stays (no bench gives
    the pair at the scaled current, so this rests on weak-inversion laws)."""
    def current(vin, vout):
        i, di, do = tc.current(vin, vout)
        return ratio * i, ratio * di, ratio * do

    def input_current(vin, vout):
        i, di, do = tc.input_current(vin, vout)
        return ratio * i, ratio * di, ratio * do
    return Transconductor(current=current, input_current=input_current, white=tc.white / ratio,
                          flicker=tc.flicker, vin_range=tc.vin_range, vout_range=tc.vout_range)


def slope_at_origin(tc):
    _, g, _ = tc.current(np.zeros(1), np.zeros(1))
    return float(g[0])


def linear_range(tc, temp_c):
    """V_L of a tanh fit i = I tanh(v / V_L) to the transfer at vout = 0, over the sweep; and kb
    from the slope G = I / V_L against U_T."""
    v = np.linspace(-tc.vin_range, tc.vin_range, 193)
    i, _, _ = tc.current(v, np.zeros_like(v))
    g = slope_at_origin(tc)
    best = None
    for vl in np.geomspace(0.01, 2.0, 800):
        model = g * vl * np.tanh(v / vl)
        err = float(np.sum((model - i) ** 2))
        if best is None or err < best[0]:
            best = (err, vl)
    ut = BOLTZMANN * (temp_c + 273.15) / CHARGE
    return best[1], ut


def check_figures(figures, job, *names):
    try:
        return [figures[job][n] for n in names]
    except KeyError as e:
        raise RunError(f"{job}: the log lacks {e}")
