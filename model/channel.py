# ------------------------------------------------------------------------------------------
# channel.py: node equations of the gm-C bandpass
# ------------------------------------------------------------------------------------------
"""The channel as two differential nodes, V1 = BP and V2 = LP, each with its per-side C:

    C1 dV1/dt = iQ(Vin - V1, V1) + i1(-V2, V1) - i2_in(V1, V2) - icm1(V1) - g_amp V1
    C2 dV2/dt = i2(V1, V2) + i1_in(-V2, V1) - icm2(V2)

iX(vin, vout) is transconductor X's differential output current and iX_in its inputs' current
(the wells' junctions), both as measured against input and output voltage. G1 reads LP crossed.
Linearised at the origin this is

    C1 dV1/dt = GQ (Vin - V1) - G1 V2 - g1 V1        C2 dV2/dt = G2 V1 - g2 V2

so w0^2 = (G1 G2 + (GQ + g1) g2) / (C1 C2), w0 / Q = (GQ + g1) / C1 + g2 / C2 and
H(s) = GQ (s C2 + g2) / (s^2 C1 C2 + s (C2 (GQ + g1) + C1 g2) + (GQ + g1) g2 + G1 G2).
"""
from dataclasses import dataclass, field
from typing import Callable

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

THD_LEVEL_PCT = 1.0
NOISE_BAND_HZ = (100.0, 10e3)
HARMONICS = 9


class ModelError(RuntimeError):
    pass


# ---- blocks ----------------------------------------------------------------------------------

@dataclass
class Transconductor:
    """i(vin, vout) into the output node and i_in(vin, vout) drawn by the inputs, differential;
    each returns (value, d/dvin, d/dvout). Noise is input-referred, S(f) = white + flicker / f."""
    current: Callable
    input_current: Callable
    white: float
    flicker: float
    vin_range: float
    vout_range: float

    def noise(self, f):
        return self.white + self.flicker / f


@dataclass
class NodeLoad:
    """A one-port on a node: i(v) with its slope, or a plain conductance."""
    current: Callable = None
    conductance: float = 0.0
    v_range: float = np.inf

    def __call__(self, v):
        if self.current is None:
            return self.conductance * v, self.conductance * np.ones_like(v)
        return self.current(v)


@dataclass
class Channel:
    g1: Transconductor           # LP -> BP, crossed
    g2: Transconductor           # BP -> LP
    gq: Transconductor           # (IN - BP) -> BP
    c1: float
    c2: float
    loads1: list = field(default_factory=list)
    loads2: list = field(default_factory=list)

    # ---- right-hand side, pointwise in time ----
    def currents(self, v1, v2, vin):
        """Net differential currents into BP and LP, and their partial derivatives."""
        iq, dq_in, dq_out = self.gq.current(vin - v1, v1)
        jq, djq_in, djq_out = self.gq.input_current(vin - v1, v1)
        i1, d1_in, d1_out = self.g1.current(-v2, v1)
        j1, dj1_in, dj1_out = self.g1.input_current(-v2, v1)
        i2, d2_in, d2_out = self.g2.current(v1, v2)
        j2, dj2_in, dj2_out = self.g2.input_current(v1, v2)

        f1 = iq - jq + i1 - j2
        f2 = i2 + j1
        d11 = -dq_in + dq_out + djq_in - djq_out + d1_out - dj2_in
        d12 = -d1_in - dj2_out
        d21 = d2_in + dj1_out
        d22 = d2_out - dj1_in
        for load in self.loads1:
            i, d = load(v1)
            f1, d11 = f1 - i, d11 - d
        for load in self.loads2:
            i, d = load(v2)
            f2, d22 = f2 - i, d22 - d
        return f1, f2, d11, d12, d21, d22

    def check_range(self, v1, v2, vin):
        checks = [("GQ input", vin - v1, self.gq.vin_range), ("GQ output", v1, self.gq.vout_range),
                  ("BP", v1, self.g1.vout_range), ("LP", v2, self.g2.vout_range),
                  ("G2 input", v1, self.g2.vin_range), ("G1 input", v2, self.g1.vin_range)]
        checks += [("a BP load", v1, load.v_range) for load in self.loads1]
        checks += [("an LP load", v2, load.v_range) for load in self.loads2]
        for name, x, limit in checks:
            if np.max(np.abs(x)) > limit:
                raise ModelError(f"{name} swings {1e3 * np.max(np.abs(x)):.0f} mV, past the measured "
                                 f"{1e3 * limit:.0f} mV: the model does not extrapolate its tables")

    # ---- small signal ----
    def linear(self):
        """G1, G2, GQ and the node losses g1, g2 from the slopes at the origin."""
        z = np.zeros(1)
        _, _, d11, d12, d21, d22 = self.currents(z, z, z)
        _, dq_in, _ = self.gq.current(z, z)
        _, djq_in, _ = self.gq.input_current(z, z)
        gq = float(dq_in[0] - djq_in[0])
        return {"G1": -float(d12[0]), "G2": float(d21[0]), "GQ": gq,
                "g1": -float(d11[0]) - gq, "g2": -float(d22[0])}

    def response(self, f):
        p = self.linear()
        s = 2j * np.pi * np.asarray(f, dtype=float)
        den = (s * s * self.c1 * self.c2 + s * (self.c2 * (p["GQ"] + p["g1"]) + self.c1 * p["g2"])
               + (p["GQ"] + p["g1"]) * p["g2"] + p["G1"] * p["G2"])
        return {"H": p["GQ"] * (s * self.c2 + p["g2"]) / den,
                "Z11": (s * self.c2 + p["g2"]) / den, "Z12": -p["G1"] / den, **p}

    def w0_q(self):
        p = self.linear()
        stiffness = (p["G1"] * p["G2"] + (p["GQ"] + p["g1"]) * p["g2"]) / (self.c1 * self.c2)
        damping = (p["GQ"] + p["g1"]) / self.c1 + p["g2"] / self.c2
        if not (stiffness > 0 and damping > 0):
            raise ModelError(f"no stable resonance: G1 G2 {p['G1'] * p['G2']:.3g}, damping {damping:.3g}")
        w0 = np.sqrt(stiffness)
        return float(w0), float(w0 / damping)

    def peak(self):
        """Peak gain and f0 as the benches take it: the geometric mean of the -3 dB points."""
        w0, q = self.w0_q()
        f = np.geomspace(w0 / (2 * np.pi) / 20, w0 / (2 * np.pi) * 20, 20001)
        h = np.abs(self.response(f)["H"])
        k = int(np.argmax(h))
        if k == 0 or k == len(f) - 1:
            raise ModelError("no passband peak")
        level = h[k] / np.sqrt(2)
        lo = np.interp(level, h[:k + 1], f[:k + 1])
        hi = np.interp(-level, -h[k:], f[k:])
        return {"gain": float(h[k]), "f_peak": float(f[k]), "f0": float(np.sqrt(lo * hi)),
                "q": float(np.sqrt(lo * hi) / (hi - lo))}

    # ---- noise ----
    def noise_density(self, f):
        """Output noise density at BP (V^2/Hz): GQ's and G1's noise currents enter BP, G2's LP."""
        r = self.response(f)
        i1 = r["GQ"] ** 2 * self.gq.noise(f) + r["G1"] ** 2 * self.g1.noise(f)
        i2 = r["G2"] ** 2 * self.g2.noise(f)
        return np.abs(r["Z11"]) ** 2 * i1 + np.abs(r["Z12"]) ** 2 * i2

    def input_noise(self):
        """Output noise over the band, divided by the peak gain (V rms)."""
        lo, hi = NOISE_BAND_HZ
        f = np.geomspace(lo, hi, 4001)
        total = trapezoid(self.noise_density(f), f)
        return float(np.sqrt(total) / self.peak()["gain"])

    # ---- large signal: periodic steady state by harmonic balance ----
    def steady_state(self, amplitude, f, points=64, iterations=60):
        """BP and LP over one period of Vin = amplitude sin(2 pi f t), by Newton on the node
        equations sampled at `points` instants, d/dt taken spectrally."""
        n = points
        t = np.arange(n) / (n * f)
        vin = amplitude * np.sin(2 * np.pi * f * t)
        d = spectral_derivative(n, f)

        # start from the linear phasors
        r = self.response(np.array([f]))
        z = np.zeros(n)
        h1 = r["H"][0]
        h2 = r["H"][0] * r["G2"] / (2j * np.pi * f * self.c2 + r["g2"])
        v1 = amplitude * np.imag(h1 * np.exp(2j * np.pi * f * t))
        v2 = amplitude * np.imag(h2 * np.exp(2j * np.pi * f * t))
        for _ in range(iterations):
            f1, f2, d11, d12, d21, d22 = self.currents(v1, v2, vin)
            res = np.concatenate([self.c1 * d @ v1 - f1, self.c2 * d @ v2 - f2])
            jac = np.block([[self.c1 * d - np.diag(d11), -np.diag(d12)],
                            [-np.diag(d21), self.c2 * d - np.diag(d22)]])
            step = np.linalg.solve(jac, -res)
            scale = min(1.0, 0.05 / max(np.max(np.abs(step)), 1e-30))
            v1, v2 = v1 + scale * step[:n], v2 + scale * step[n:]
            if np.max(np.abs(step)) < 1e-10 and scale == 1.0:
                self.check_range(v1, v2, vin)
                return t, v1, v2
        raise ModelError(f"harmonic balance did not converge at {1e3 * amplitude:.1f} mV")

    def thd_pct(self, amplitude, f=None):
        f = self.peak()["f0"] if f is None else f
        _, v1, _ = self.steady_state(amplitude, f)
        return thd_of_period(v1)

    def thd_level(self, start=0.02, limit=THD_LEVEL_PCT):
        """Peak input amplitude at which THD at f0 reaches `limit` %."""
        f = self.peak()["f0"]
        lo, thd_lo = start, self.thd_pct(start, f)
        if thd_lo >= limit:
            raise ModelError(f"THD is {thd_lo:.3g}% already at {1e3 * start:.0f} mV")
        hi = lo
        while True:
            hi = hi * 1.25
            thd_hi = self.thd_pct(hi, f)
            if thd_hi >= limit:
                break
            lo = hi
        g = lambda a: np.log(self.thd_pct(a, f) / limit)
        return float(brentq(g, lo, hi, xtol=1e-5, rtol=1e-6))


def spectral_derivative(n, f):
    """Matrix of d/dt on n samples of one period of a periodic signal at f."""
    k = np.fft.fftfreq(n, d=1.0 / n)
    if n % 2 == 0:
        k[n // 2] = 0.0
    eye = np.eye(n)
    return np.real(np.fft.ifft(2j * np.pi * f * k[:, None] * np.fft.fft(eye, axis=0), axis=0))


def thd_of_period(x, harmonics=HARMONICS):
    """THD in % of one period of samples: harmonics 2..harmonics over the fundamental."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2 * harmonics + 2 or not np.all(np.isfinite(x)):
        raise ModelError("THD needs one finite period of at least 2 harmonics + 2 samples")
    spectrum = np.abs(np.fft.rfft(x))
    if spectrum[1] <= 0:
        raise ModelError("no fundamental")
    return float(100.0 * np.sqrt(np.sum(spectrum[2:harmonics + 1] ** 2)) / spectrum[1])


def dynamic_range_db(level_peak, noise_rms):
    """The 1% THD level in rms over the input-referred noise."""
    if level_peak <= 0 or noise_rms <= 0:
        raise ModelError("dynamic range needs a positive level and noise")
    return float(20.0 * np.log10(level_peak / np.sqrt(2.0) / noise_rms))
