# ============================================================================
# measure.py               Bit, eye and energy measurements
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), first bit is the register's top bit."""
    if not 0 < seed < 128:
        raise MeasureError("PRBS7 seed must be 1..127")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def toggle(count, first=1):
    return [(first + k) % 2 for k in range(count)]


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform needs equal 1-D time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not sorted")
    return t, v


def _bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def window_integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], with interpolated ends."""
    t, y = _waveform(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the run")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def supply_energy(t, volts, amps, t0, t1):
    """Energy delivered by an ngspice voltage source over [t0, t1].

    ngspice gives a source's current flowing in at its positive node, so a
    source that delivers power shows a negative current.
    """
    t, volts = _waveform(t, volts)
    _, amps = _waveform(t, amps)
    return -window_integral(t, volts * amps, t0, t1)


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def compare_bits(received, sent, step=1, min_overlap=64):
    """Best alignment of received[k] against sent[lag + step*k].

    Returns (errors, compared, lag) at the lag with the lowest error rate,
    the longer comparison winning a tie; only lags that compare at least
    min_overlap bits are tried.
    """
    received = _bits(received, "received bits")
    sent = _bits(sent, "sent bits")
    if step < 1:
        raise MeasureError("step must be a positive integer")
    best = None
    index = np.arange(received.size)
    for lag in range(-step * received.size, sent.size):
        mapped = lag + step * index
        valid = (mapped >= 0) & (mapped < sent.size)
        compared = int(np.count_nonzero(valid))
        if compared < min_overlap:
            continue
        errors = int(np.count_nonzero(received[valid] != sent[mapped[valid]]))
        if best is None or errors * best[1] < best[0] * compared or (
                errors * best[1] == best[0] * compared and compared > best[1]):
            best = (errors, compared, lag)
    if best is None:
        raise MeasureError(f"no alignment compares {min_overlap} bits")
    return best


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def crossings(t, v, level):
    """Times where v crosses level, by linear interpolation."""
    t, v = _waveform(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def open_run(passing):
    """Longest run of passing offsets as (length, start, stop); it must not touch either end."""
    best = (0, 0, 0)
    start = None
    for index, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = index
        elif not ok and start is not None:
            if index - start > best[0]:
                best = (index - start, start, index)
            start = None
    if best[0] and (best[1] == 0 or best[2] == len(passing)):
        raise MeasureError("the open eye touches the end of the search span")
    return best


def eye_width(t, v, level, ui, t_first, bits, span=(-2.0, 3.0), points_per_ui=400):
    """Horizontal eye opening at a level, in UI.

    bits[k] is taken to occupy [t_first + k*ui, t_first + (k+1)*ui) give or
    take the latency, which is searched over span (in UI). A sampling offset
    passes when every bit sampled there lies on its own side of the level;
    the width is the longest run of passing offsets.
    """
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    if ui <= 0:
        raise MeasureError("UI must be positive")
    offsets = np.arange(span[0] * points_per_ui, span[1] * points_per_ui) / points_per_ui
    sample_times = t_first + (np.arange(bits.size)[None, :] + offsets[:, None]) * ui
    if sample_times.min() < t[0] or sample_times.max() > t[-1]:
        raise MeasureError("the bits and the search span run outside the waveform")
    decided = np.interp(sample_times, t, v) > level
    passing = np.all(decided == bits.astype(bool)[None, :], axis=1)
    best = open_run(passing)
    return best[0] / points_per_ui


def eye_opening(t, v, level, ui, t_first, bits, span=(-2.0, 3.0), points_per_ui=400):
    """Horizontal eye at a level (UI), its centre (UI after t_first) and the vertical eye (V).

    The horizontal eye and its centre follow eye_width. The vertical eye is
    the gap between the lowest sample of a 1 and the highest sample of a 0 at
    that centre. Where the eye is closed at the level, it is taken at the
    offset where that gap is largest, and is then often negative.
    """
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    if ui <= 0:
        raise MeasureError("UI must be positive")
    if bits.all() or not bits.any():
        raise MeasureError("the bits hold no transition")
    offsets = np.arange(span[0] * points_per_ui, span[1] * points_per_ui) / points_per_ui
    sample_times = t_first + (np.arange(bits.size)[None, :] + offsets[:, None]) * ui
    if sample_times.min() < t[0] or sample_times.max() > t[-1]:
        raise MeasureError("the bits and the search span run outside the waveform")
    samples = np.interp(sample_times, t, v)
    ones = bits.astype(bool)
    inner = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    passing = np.all((samples > level) == ones[None, :], axis=1)

    best = open_run(passing)
    if best[0] and np.argmax(inner) in (0, inner.size - 1):
        raise MeasureError("the vertical eye peaks at the end of the search span")
    middle = (best[1] + best[2] - 1) // 2 if best[0] else int(np.argmax(inner))
    return {"width_ui": best[0] / points_per_ui, "centre_ui": float(offsets[middle]),
            "vertical_v": float(inner[middle])}
