"""Measures: small numpy functions that turn simulated arrays into the figures of the spec.

Every function checks its input and raises MeasureError when it cannot give a meaningful answer
(no crossing, never settles, non-finite data, too few points...): no NaN is ever returned silently.

    tc_box_ppm(temps, values, nominal=None)                 box-method TC, ppm/C
    line_regulation_mv_per_v(vdds, values, method="slope")  mV/V
    supply_gain_db(freqs, h, f)  /  psrr_db(freqs, h, f)     vdd->out transfer, dB (f=0: DC)
    psrr_dc_and_1mhz(freqs, h)                              (PSRR at DC, PSRR at 1 MHz), dB
    psrr_min_db(freqs, h, f_lo, f_hi, per_decade)           (lowest PSRR over f_lo..f_hi, its frequency)
    noise_density_at(freqs, density, f=1e3)                 V/sqrt(Hz), log-f interpolation
    tian_loop_gain(v1, i1, v2, i2)                          complex loop gain from the Tian probe
    loop_metrics(freqs, T)                                  {"ugf_hz", "dc_gain", "dc_gain_db", "pm_deg"}
    settling_time(t, y, final=None, tol=0.01, t_start=0.0)  start-up / settling time to within tol
    overshoot(t, y, initial=None, final=None)               fractional overshoot of a step
    damping_from_overshoot(os)                              zeta of a 2nd-order system
    mirror_ratio_error(iout, iref, ratio)                   (iout/iref)/ratio - 1
    supply_current(i_source)                                current delivered by an ngspice V source
"""
from __future__ import annotations

import math

import numpy as np


class MeasureError(ValueError):
    """A measure could not be taken (no crossing, no settling, bad data)."""


def _arr(x, name, n_min=1, complex_ok=False):
    a = np.asarray(x, dtype=complex if complex_ok else float)
    if a.ndim == 0:
        a = a.reshape(1)
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < n_min:
        raise MeasureError(f"{name}: need at least {n_min} points, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: contains NaN or inf")
    return a


def _pair(x, y, nx, ny, n_min=2, complex_y=False):
    x = _arr(x, nx, n_min)
    y = _arr(y, ny, n_min, complex_ok=complex_y)
    if x.size != y.size:
        raise MeasureError(f"{nx} and {ny} differ in length ({x.size} vs {y.size})")
    return x, y


def tc_box_ppm(temps, values, nominal: float | None = None) -> float:
    """Box-method temperature coefficient in ppm/C.

    TC = (max(values) - min(values)) / (ref * (Tmax - Tmin)) * 1e6, with ref = `nominal` if given,
    else the mean of `values`.  Needs at least two distinct temperatures and a non-zero reference.
    """
    t, v = _pair(temps, values, "temps", "values")
    span = float(t.max() - t.min())
    if span <= 0:
        raise MeasureError("tc_box_ppm: temperatures span zero range")
    ref = float(np.mean(v)) if nominal is None else float(nominal)
    if ref == 0 or not math.isfinite(ref):
        raise MeasureError(f"tc_box_ppm: reference value {ref} unusable")
    return float((v.max() - v.min()) / (abs(ref) * span) * 1e6)


def line_regulation_mv_per_v(vdds, values, method: str = "slope") -> float:
    """Line regulation in mV of output per V of supply.

    method="slope": magnitude of the least-squares slope of values vs vdds;
    method="maxdelta": (max - min of values) / (max - min of vdds), the worst-case box.
    """
    x, y = _pair(vdds, values, "vdds", "values")
    dx = float(x.max() - x.min())
    if dx <= 0:
        raise MeasureError("line_regulation: supplies span zero range")
    if method == "slope":
        return float(abs(np.polyfit(x, y, 1)[0]) * 1e3)
    if method == "maxdelta":
        return float((y.max() - y.min()) / dx * 1e3)
    raise MeasureError(f"line_regulation: unknown method {method!r} (slope or maxdelta)")


def _interp_logf(freqs, y, f, what):
    fr = _arr(freqs, "freqs", 1)
    if np.any(fr <= 0) or np.any(np.diff(fr) <= 0):
        raise MeasureError(f"{what}: frequencies must be positive and increasing")
    if f < fr[0] * (1 - 1e-9) or f > fr[-1] * (1 + 1e-9):
        raise MeasureError(f"{what}: {f:g} Hz is outside the simulated range {fr[0]:g}..{fr[-1]:g} Hz")
    return float(np.interp(math.log10(f), np.log10(fr), y))


def supply_gain_db(freqs, h, f: float) -> float:
    """20*log10|H(f)| of the supply-to-output transfer H (complex or magnitude, from an AC run with
    ac 1 on the supply).  f = 0 takes the lowest simulated frequency (which must be << any pole)."""
    fr, hh = _pair(freqs, h, "freqs", "h", 1, complex_y=True)
    mag = np.abs(hh)
    if np.any(mag <= 0):
        raise MeasureError("supply_gain_db: |H| is zero somewhere (no coupling simulated?)")
    db = 20 * np.log10(mag)
    if f == 0:
        return float(db[0])
    return _interp_logf(fr, db, f, "supply_gain_db")


def psrr_db(freqs, h, f: float) -> float:
    """Power-supply rejection in dB, positive for rejection: -20*log10|vout/vdd| at f (0 = DC)."""
    return -supply_gain_db(freqs, h, f)


def psrr_dc_and_1mhz(freqs, h) -> tuple[float, float]:
    """(PSRR at DC, PSRR at 1 MHz) in dB, positive for rejection."""
    return psrr_db(freqs, h, 0), psrr_db(freqs, h, 1e6)


def psrr_min_db(freqs, h, f_lo: float = 1.0, f_hi: float = 10e6, per_decade: int = 20) -> tuple[float, float]:
    """(lowest PSRR in dB, positive for rejection, and the frequency where it lies) over f_lo..f_hi, from the
    supply-to-output transfer H of an ac sweep (ac 1 on the supply).

    The sweep must cover f_lo..f_hi with no step wider than 1/per_decade decade there (a coarser sweep could
    step over a narrow peak of the supply gain: MeasureError).  The lowest sample is refined by the parabola
    through it and its two neighbours in (log f, dB), kept between those neighbours; at either end of the range
    the sample itself is returned."""
    fr, hh = _pair(freqs, h, "freqs", "h", 3, complex_y=True)
    if np.any(fr <= 0) or np.any(np.diff(fr) <= 0):
        raise MeasureError("psrr_min_db: frequencies must be positive and increasing")
    if not (0 < f_lo < f_hi) or per_decade < 1:
        raise MeasureError(f"psrr_min_db: bad range {f_lo:g}..{f_hi:g} Hz or density {per_decade}")
    if fr[0] > f_lo * (1 + 1e-9) or fr[-1] < f_hi * (1 - 1e-9):
        raise MeasureError(f"psrr_min_db: the sweep {fr[0]:g}..{fr[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")
    inside = (fr >= f_lo * (1 - 1e-9)) & (fr <= f_hi * (1 + 1e-9))
    f, mag = fr[inside], np.abs(hh[inside])
    if f.size < 3:
        raise MeasureError("psrr_min_db: fewer than 3 points in the range")
    lf = np.log10(f)
    step = float(np.max(np.diff(lf)))
    if step > (1.0 + 1e-6) / per_decade:
        raise MeasureError(f"psrr_min_db: a step of {step:.3g} decade in {f_lo:g}..{f_hi:g} Hz: fewer than "
                           f"{per_decade} points per decade")
    if np.any(mag <= 0):
        raise MeasureError("psrr_min_db: |H| is zero somewhere (no coupling simulated?)")
    psrr = -20 * np.log10(mag)
    k = int(np.argmin(psrr))
    if 0 < k < f.size - 1:
        x0, x1, x2 = lf[k - 1:k + 2]
        y0, y1, y2 = psrr[k - 1:k + 2]
        # vertex of the parabola through the three points (unequal steps allowed)
        d = (x0 - x1) * (x0 - x2) * (x1 - x2)
        a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / d
        b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / d
        if a > 0:
            xv = min(max(-b / (2 * a), x0), x2)
            c = y1 - a * x1 * x1 - b * x1
            yv = a * xv * xv + b * xv + c
            if yv <= y1:
                return float(yv), float(10 ** xv)
    return float(psrr[k]), float(f[k])


def noise_density_at(freqs, density, f: float = 1e3) -> float:
    """Output noise density (V/sqrt(Hz), ngspice's onoise_spectrum) at f, interpolated linearly in
    log(f) and log(density)."""
    fr, d = _pair(freqs, density, "freqs", "density", 1)
    if np.any(d <= 0):
        raise MeasureError("noise_density_at: density must be positive")
    return float(10 ** _interp_logf(fr, np.log10(d), f, "noise_density_at"))


def tian_loop_gain(v1, i1, v2, i2) -> np.ndarray:
    """Loop gain T from the Middlebrook/Tian double injection (two ac runs).

    Probe at the break point: `Vi x drv dc 0 ac 0` in series (+ on the load side x, - on the driving
    side) and `Ii 0 x dc 0 ac 0` (injecting into x).  Run 1: Vi ac=1; run 2: Vi ac=0, Ii ac=1.
    v = v(x), i = i(Vi) in each run.  T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2)); for a negative
    feedback loop T(0) is positive and large (T = A for an ideal unity-feedback amplifier of gain A).
    """
    v1 = _arr(v1, "v1", complex_ok=True)
    i1 = _arr(i1, "i1", complex_ok=True)
    v2 = _arr(v2, "v2", complex_ok=True)
    i2 = _arr(i2, "i2", complex_ok=True)
    if not (v1.size == i1.size == v2.size == i2.size):
        raise MeasureError("tian_loop_gain: the four vectors differ in length")
    with np.errstate(divide="ignore", invalid="ignore"):
        t = -1.0 / (1.0 - 1.0 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(t)):
        raise MeasureError("tian_loop_gain: singular probe data (probe not in the loop?)")
    return t


PHASE_LAG_MAX = 120.0      # deg: the most a negative-feedback loop may lag at the sweep's first point
PHASE_LEAD_TOL = 10.0      # deg: the most it may lead there (numerical)


def loop_metrics(freqs, T) -> dict:
    """Unity-gain frequency, DC gain and phase margin of a loop gain T (complex, increasing freqs).

    dc_gain = |T| at the lowest frequency; ugf_hz = first frequency where |T| falls through 1
    (interpolated in log f vs dB); pm_deg = 180 + unwrapped phase of T at the ugf (phase taken as 0 at
    DC for negative feedback).  Raises MeasureError if T(0) is not > 1, the phase at DC shows positive
    feedback, or |T| never crosses 1.
    """
    fr, t = _pair(freqs, T, "freqs", "T", 2, complex_y=True)
    if np.any(fr <= 0) or np.any(np.diff(fr) <= 0):
        raise MeasureError("loop_metrics: frequencies must be positive and increasing")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError("loop_metrics: |T| = 0 somewhere")
    db = 20 * np.log10(mag)
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph0 = (ph[0] + 180) % 360 - 180
    # a negative-feedback loop lags from 0 deg at DC: at the sweep's first point its phase lies between 0 and the lag
    # of the poles below it (one dominant pole below the first point, and a little of the next: about -95 deg at
    # sf, 1.0 V, 125 C with the chopped core's amplifier); a loop of the other sign lies 180 deg from there
    if not -PHASE_LAG_MAX <= ph0 <= PHASE_LEAD_TOL:
        raise MeasureError(f"loop_metrics: phase of T at {fr[0]:g} Hz is {ph0:.1f} deg: positive feedback "
                           "or a reversed probe")
    ph = ph - (ph[0] - ph0)
    if db[0] <= 0:
        raise MeasureError(f"loop_metrics: DC loop gain {mag[0]:.3g} <= 1: no unity-gain crossing")
    below = np.nonzero(db <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"loop_metrics: |T| stays above 1 up to {fr[-1]:g} Hz: no unity-gain crossing")
    k = below[0]
    lf = np.log10(fr)
    a = db[k - 1] / (db[k - 1] - db[k])
    lugf = lf[k - 1] + a * (lf[k] - lf[k - 1])
    phu = ph[k - 1] + a * (ph[k] - ph[k - 1])
    return {"ugf_hz": float(10 ** lugf), "dc_gain": float(mag[0]), "dc_gain_db": float(db[0]),
            "pm_deg": float(180 + phu)}


def settling_time(t, y, final: float | None = None, tol: float = 0.01, t_start: float = 0.0) -> float:
    """Time from t_start until y enters and stays within tol*|final| of final (start-up time to 1 %).

    final defaults to the last sample.  The entry instant is interpolated linearly.  Raises
    MeasureError if y is still outside the band at the last sample (never settled in the window).
    """
    tt, yy = _pair(t, y, "t", "y")
    if np.any(np.diff(tt) < 0):
        raise MeasureError("settling_time: time must be non-decreasing")
    fin = float(yy[-1]) if final is None else float(final)
    band = tol * abs(fin)
    if band <= 0:
        raise MeasureError("settling_time: zero final value or tolerance: band is empty")
    err = np.abs(yy - fin)
    out = np.nonzero(err > band)[0]
    if out.size == 0:
        return float(max(tt[0] - t_start, 0.0))
    k = out[-1]
    if k == yy.size - 1:
        raise MeasureError(f"settling_time: not within {tol * 100:g} % of {fin:g} by t={tt[-1]:g} s")
    # interpolate the band crossing between k (outside) and k+1 (inside)
    e0, e1 = err[k], err[k + 1]
    a = (e0 - band) / (e0 - e1) if e0 != e1 else 1.0
    tc = tt[k] + a * (tt[k + 1] - tt[k])
    return float(tc - t_start)


def overshoot(t, y, initial: float | None = None, final: float | None = None) -> float:
    """Fractional overshoot of a step response: (peak - final) / (final - initial), peak taken in the
    step direction.  initial defaults to y[0], final to y[-1].  0 when there is no overshoot."""
    tt, yy = _pair(t, y, "t", "y")
    y0 = float(yy[0]) if initial is None else float(initial)
    yf = float(yy[-1]) if final is None else float(final)
    step = yf - y0
    if step == 0:
        raise MeasureError("overshoot: the step has zero height")
    peak = yy.max() if step > 0 else yy.min()
    return float(max((peak - yf) / step, 0.0))


def damping_from_overshoot(os: float) -> float:
    """Damping ratio of a 2nd-order system from its fractional overshoot:
    zeta = -ln(os) / sqrt(pi^2 + ln(os)^2).  Raises for os <= 0 (zeta >= 1 is not measurable this way)
    or os >= 1."""
    if not (isinstance(os, (int, float)) and math.isfinite(os)):
        raise MeasureError(f"damping_from_overshoot: bad overshoot {os!r}")
    if os <= 0:
        raise MeasureError("damping_from_overshoot: no overshoot, zeta >= 1 cannot be read from it")
    if os >= 1:
        raise MeasureError(f"damping_from_overshoot: overshoot {os:g} >= 100 % (unstable or not 2nd order)")
    ln = math.log(os)
    return -ln / math.sqrt(math.pi ** 2 + ln ** 2)


def mirror_ratio_error(iout, iref, ratio: float = 1.0) -> float:
    """Relative mirror ratio error (iout/iref)/ratio - 1 (a fraction: 0.01 = +1 %)."""
    io = _arr(iout, "iout")
    ir = _arr(iref, "iref")
    if io.size != 1 or ir.size != 1:
        raise MeasureError("mirror_ratio_error: expects scalar currents")
    if ir[0] == 0 or ratio == 0:
        raise MeasureError("mirror_ratio_error: zero reference current or ratio")
    return float(io[0] / ir[0] / ratio - 1.0)


def supply_current(i_source) -> float:
    """Current delivered by a supply, from ngspice's i(VDD) (which is positive INTO the + terminal, so
    a supply that delivers current reads negative).  Returns -i (mean over an array, e.g. a transient)."""
    a = _arr(i_source, "i_source")
    return float(-np.mean(a))


def spread_interval_pct(mu: float, sd: float, n: int, vref_tt: float, conf: float = 0.95) -> tuple[float, float]:
    """The confidence interval of a spread figure max(|mu +- 3 sd - vref_tt|) / vref_tt in %, from the chi-square
    interval of a sigma estimated from n samples (n - 1 degrees of freedom); the mean is taken as known (its own
    error, sd / sqrt(n), is a tenth of 3 sd at n = 40).  Returns (low, high)."""
    if n < 2 or sd < 0 or vref_tt <= 0 or not 0 < conf < 1:
        raise MeasureError(f"spread interval needs n >= 2, sd >= 0, vref_tt > 0, 0 < conf < 1 (n={n}, sd={sd})")
    from scipy.stats import chi2
    a = (1 - conf) / 2
    lo_sd = sd * math.sqrt((n - 1) / chi2.ppf(1 - a, n - 1))
    hi_sd = sd * math.sqrt((n - 1) / chi2.ppf(a, n - 1))
    fig = lambda s: max(abs(mu + 3 * s - vref_tt), abs(mu - 3 * s - vref_tt)) / vref_tt * 100  # noqa: E731
    return fig(lo_sd), fig(hi_sd)
