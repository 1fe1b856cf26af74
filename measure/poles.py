"""Dominant pole pair of a measured low-pass response."""

import numpy as np

from measure import MeasureError


def rational_fit(freq, response, poles=4, zeros=2, iterations=30, relative=False):
    """Numerator and denominator in s/w_ref (lowest power first, den[0] = 1) and w_ref.

    Sanathanan-Koerner iteration: each pass solves N - H D = 0 in least squares,
    weighted by the last pass's 1/|D|, so the fit converges to the plain error
    N/D - H rather than to the error times D. With relative, every point is
    also weighted by 1/|H|, for a response that spans decades of gain.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("frequency and response must be equal-length vectors")
    if freq.size < 2 * (poles + zeros + 1):
        raise MeasureError(f"{freq.size} points are too few for a fit of {poles} poles and {zeros} zeros")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("frequency or response holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rise")
    w_ref = 2 * np.pi * np.sqrt(freq[0] * freq[-1])
    s = 2j * np.pi * freq / w_ref
    scale = 1 / np.abs(response) if relative else np.ones(freq.size)
    weight = scale
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        new_weight = scale / np.abs(np.polyval(denominator[::-1], s))
        if np.allclose(new_weight, weight, rtol=1e-10, atol=0):
            break
        weight = new_weight
    return numerator, denominator, w_ref


def dominant_pair(freq, response, orders=(4, 5, 6, 7, 8), tolerance=1e-4):
    """f0 (Hz), Q and DC gain of the complex pole pair nearest the origin.

    The fit carries more poles than the biquad (the fewest of orders, with two
    zeros fewer, that meets tolerance), so phase from parasitic poles and
    distributed resistor capacitance is not read as Q.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    worst = None
    for poles in orders:
        numerator, denominator, w_ref = rational_fit(freq, response, poles, poles - 2)
        s = 2j * np.pi * freq / w_ref
        fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
        error = float(np.max(np.abs(fitted - response) / np.maximum(np.abs(response), 1e-15)))
        if error <= tolerance:
            break
        worst = error if worst is None else min(worst, error)
    else:
        raise MeasureError(f"no rational fit of up to {orders[-1]} poles meets the response "
                           f"within {100 * tolerance:g} % (best {100 * worst:.3f} %)")
    roots = np.roots(denominator[::-1]) * w_ref
    pairs = [root for root in roots if root.imag > 1e-9 * abs(root)]
    if not pairs:
        raise MeasureError(f"the fit has no complex pole pair (poles {roots})")
    pole = min(pairs, key=abs)
    if pole.real >= 0:
        raise MeasureError(f"the dominant pole pair lies in the right half-plane ({pole})")
    w0 = abs(pole)
    return float(w0 / (2 * np.pi)), float(w0 / (-2 * pole.real)), float(numerator[0].real)
