# ------------------------------------------------------------------------------------------
# loop.py: margins of a broken feedback loop from its AC loop gain
# ------------------------------------------------------------------------------------------
"""Phase margin of a loop from its loop gain T(f) = -v(return)/v(injection), sign chosen so
that negative feedback has T > 0 at low frequency.

  unity-gain frequency  first falling crossing of |T| = 1, interpolated on log f and dB
  phase                 angle of T unwrapped from the lowest frequency point
  phase margin          180 + phase at the unity-gain frequency

A loop whose low-frequency T is negative (real part below zero) feeds back positively: with
|T| > 1 there it latches, so its margin is 0, however the phase runs later. A loop whose gain
never exceeds 1 controls nothing and also has margin 0. Both are reported, not raised: they are
answers about the circuit. A sweep that ends with |T| still above 1 cannot give a margin and
raises."""
import numpy as np

from .wave import MeasureError


def loop_margin(f, t_re, t_im):
    """Returns a dict: dcgain_db, dc_positive (1 when the low-frequency feedback is positive),
    ugf_hz (0 when there is none), pm_deg."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t_re, dtype=float) + 1j * np.asarray(t_im, dtype=float)
    if f.size < 16 or f.size != t.size:
        raise MeasureError(f"loop gain has {t.size} points on {f.size} frequencies")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("loop gain frequencies are not positive and rising")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise MeasureError("loop gain has non-finite or zero points")
    mag_db = 20 * np.log10(np.abs(t))
    out = {"dcgain_db": float(mag_db[0]), "dc_positive": 0.0, "ugf_hz": 0.0, "pm_deg": 0.0}
    if t[0].real < 0:
        out["dc_positive"] = 1.0
        return out
    if mag_db[0] <= 0:
        return out
    below = np.nonzero(mag_db <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {f[-1]:g} Hz: no unity-gain crossing in the sweep")
    k = below[0]
    lf = np.log10(f[k - 1:k + 1])
    m = mag_db[k - 1:k + 1]
    lu = lf[0] + (0 - m[0]) * (lf[1] - lf[0]) / (m[1] - m[0])
    phase = np.degrees(np.unwrap(np.angle(t)))
    ph_u = phase[k - 1] + (lu - lf[0]) * (phase[k] - phase[k - 1]) / (lf[1] - lf[0])
    out["ugf_hz"] = float(10 ** lu)
    out["pm_deg"] = float(180 + ph_u)
    return out
