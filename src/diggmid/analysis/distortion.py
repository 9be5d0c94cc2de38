"""Large-signal transfer of the bipolar input pair and its distortion, after table 1 of the OTA notes (1.3.2).

Every function takes vd and VT in volts and returns fractions, not per cent.
"""

import math

import numpy as np

from diggmid.analysis.bjt import EquationError

HARMONICS = 9
SAMPLES = 256


def _ratio(vd, vt):
    """x = vd / 2VT, refusing inputs at which the relative error is not defined."""
    if not math.isfinite(vt) or vt <= 0:
        raise EquationError(f"VT = {vt} V must be above zero")
    vd = np.asarray(vd, dtype=float)
    if not np.all(np.isfinite(vd)) or np.any(vd <= 0):
        raise EquationError(f"vd = {vd} V must be above zero")
    return vd / (2 * vt)


def _plain(value):
    return float(value) if np.ndim(value) == 0 else value


def transfer(vd, vt, iabc=1.0):
    """Ic2 - Ic1 = I_ABC tanh(vd / 2VT), equation 27 with both collectors at I_ABC / 2."""
    return _plain(iabc * np.tanh(np.asarray(vd, dtype=float) / (2 * vt)))


def relative_error(vd, vt):
    """Er = (dI - dI_linear) / dI = 1 - x / tanh(x), negative because the line runs above the tanh.

    We take the error against the exact transfer because that convention gives the notes' column at 2.6, 9.1 and
    13 mV (-0.083, -1.02, -2.07 %) and at 52 and 130 mV (-31, -153 %). At 26 mV it gives -8.2 % where the notes
    print -8.8 %. Dividing by the linear value instead gives -2.03 % at 13 mV and -7.6 % at 26 mV.
    """
    x = _ratio(vd, vt)
    return _plain(1 - x / np.tanh(x))


def series_error(vd, vt):
    """-x^2 / 3, the first term of Er in either convention."""
    return _plain(-_ratio(vd, vt) ** 2 / 3)


def harmonic_distortion(vd, vt):
    """DTH = |Er| / 4 (equation 30), for small distortion and an odd cubic transfer."""
    return _plain(-np.asarray(relative_error(vd, vt)) / 4)


def series_distortion(vd, vt):
    """x^2 / 12, the third harmonic of tanh(x sin wt) to first order."""
    return _plain(-np.asarray(series_error(vd, vt)) / 4)


def fft_thd(vd, vt, samples=SAMPLES, periods=1, harmonics=HARMONICS):
    """THD of the tanh transfer driven by a sine of peak vd: harmonics 2 to N over the fundamental, one FFT."""
    x = _ratio(vd, vt)
    if np.ndim(x) != 0:
        raise EquationError("fft_thd takes one amplitude at a time")
    if samples <= 2 * harmonics or periods < 1:
        raise EquationError(f"{samples} samples a period cannot resolve harmonic {harmonics}")

    count = samples * periods
    phase = 2 * np.pi * periods * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(np.tanh(x * np.sin(phase))))
    fundamental = spectrum[periods]
    higher = spectrum[[periods * order for order in range(2, harmonics + 1)]]
    return math.sqrt(float(np.sum(higher**2))) / fundamental
