# ============================================================================
# channel.py               Channel loss and pulse response from AC
# ============================================================================

import numpy as np

UI = 781.25e-12
F_NYQUIST = 640e6


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name, complex_ok=True):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype == object or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} is not numeric")
    if not complex_ok and np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _frequencies(freq, *others):
    freq = _vector(freq, "freq", complex_ok=False).astype(float)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be strictly increasing")
    for name, array in others:
        if array.size != freq.size:
            raise ValueError(f"{name} has {array.size} samples, freq has {freq.size}")
    return freq


# ----------------------------------------------------------------------------
# Loss
# ----------------------------------------------------------------------------

def loss_db(freq, v_near, v_far, f0=F_NYQUIST):
    """-20 log10 |v_far / v_near| at f0, interpolated on a log frequency axis."""
    v_near = _vector(v_near, "v_near")
    v_far = _vector(v_far, "v_far")
    freq = _frequencies(freq, ("v_near", v_near), ("v_far", v_far))
    if not np.isfinite(f0) or not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"f0 = {f0:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(np.abs(v_near) == 0) or np.any(np.abs(v_far) == 0):
        raise ValueError("a response sample is zero, so its loss is undefined")

    loss = -20 * np.log10(np.abs(v_far) / np.abs(v_near))
    if freq.size == 1:
        return float(loss[0])
    return float(np.interp(np.log(f0), np.log(freq), loss))


# ----------------------------------------------------------------------------
# Pulse response by FFT
# ----------------------------------------------------------------------------

def pulse_spectrum(freq, width=UI, edge=50e-12, delay=0.0):
    """Spectrum of a unit trapezoid pulse as ngspice's pulse source makes it.

    The pulse starts at delay, ramps linearly over edge, and is width long
    between its 50% points.
    """
    if not width > edge >= 0:
        raise ValueError("the pulse must be longer than its edge")
    freq = np.asarray(freq, dtype=float)
    centre = delay + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def resample_response(freq, h, grid):
    """H(f) on a uniform grid from DC, from log magnitude and unwrapped phase.

    Below the first sample the magnitude is held and the phase runs to zero at
    DC, which suits a channel that passes DC. Above the last sample H is zero,
    so the sweep must reach where the pulse spectrum has died away.
    """
    h = _vector(h, "h")
    freq = _frequencies(freq, ("h", h))
    if np.any(h == 0):
        raise ValueError("h holds a zero sample")

    log_magnitude = np.log(np.abs(h))
    phase = np.unwrap(np.angle(h))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    axis = np.concatenate(([0.0], freq))
    magnitude = np.exp(np.interp(grid, axis, np.concatenate(([log_magnitude[0]], log_magnitude))))
    angle = np.interp(grid, axis, np.concatenate(([0.0], phase)))
    result = magnitude * np.exp(1j * angle)
    result[grid > freq[-1]] = 0
    return result


def predict_pulse(freq, h, width=UI, edge=50e-12, delay=0.0, step=1e-12, duration=16e-9):
    """Pulse response predicted from a sampled AC response, as (t, y)."""
    if not step > 0 or not duration > 0:
        raise ValueError("step and duration must be positive")
    count = int(round(duration / step))
    if count < 16:
        raise ValueError("duration must hold at least 16 steps")
    grid = np.fft.rfftfreq(count, step)
    spectrum = resample_response(freq, h, grid) * pulse_spectrum(grid, width, edge, delay)
    time = np.arange(count) * step
    return time, np.fft.irfft(spectrum, n=count) / step


def pulse_error(t_predicted, y_predicted, t_transient, y_transient, start=None, stop=None):
    """Worst difference of two pulse responses, as a share of the transient peak.

    The prediction is compared at the transient's own time points over the span
    both cover, optionally narrowed to start..stop.
    """
    t_predicted = _vector(t_predicted, "t_predicted", complex_ok=False)
    y_predicted = _vector(y_predicted, "y_predicted", complex_ok=False)
    t_transient = _vector(t_transient, "t_transient", complex_ok=False)
    y_transient = _vector(y_transient, "y_transient", complex_ok=False)
    for time, values, name in ((t_predicted, y_predicted, "predicted"), (t_transient, y_transient, "transient")):
        if time.size != values.size:
            raise ValueError(f"the {name} time and values differ in length")
        # ngspice can repeat a time point at a breakpoint or at the end
        if np.any(np.diff(time) < 0):
            raise ValueError(f"the {name} time runs backwards")

    low = max(t_predicted[0], t_transient[0], -np.inf if start is None else start)
    high = min(t_predicted[-1], t_transient[-1], np.inf if stop is None else stop)
    inside = (t_transient >= low) & (t_transient <= high)
    if high <= low or np.count_nonzero(inside) < 2:
        raise ValueError("the two responses share no time span")

    peak = np.max(np.abs(y_transient[inside]))
    if peak == 0:
        raise ValueError("the transient pulse response is zero")
    difference = np.interp(t_transient[inside], t_predicted, y_predicted) - y_transient[inside]
    return float(np.max(np.abs(difference)) / peak)
