# ============================================================================
# driver.py                Saving, gate timing and duty of the DQ driver
# ============================================================================

import numpy as np

from isocharge.measure import MeasureError, _waveform, crossings, supply_energy, window_integral

DRIVER_SUPPLIES = ("load", "predrive", "switchdrive")


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def energy_split(t, supplies, t0, t1, bits):
    """Energy per bit delivered by each named supply over [t0, t1], in pJ.

    supplies maps a name to (volts, amps) as ngspice writes a source.
    """
    if bits <= 0:
        raise MeasureError("the energy window holds no bits")
    if not supplies:
        raise MeasureError("no supplies to integrate")
    return {name: supply_energy(t, volts, amps, t0, t1) / bits * 1e12
            for name, (volts, amps) in supplies.items()}


def driver_energy(split):
    """Energy of the dq_driver cell itself: load, pre-drive and switch drive."""
    missing = [name for name in DRIVER_SUPPLIES if name not in split]
    if missing:
        raise MeasureError("energy split lacks " + ", ".join(missing))
    values = [float(split[name]) for name in DRIVER_SUPPLIES]
    if not all(np.isfinite(values)):
        raise MeasureError("energy split holds a non-finite value")
    return sum(values)


def saving_pct(recycling, reference):
    """Saving of the driver energy with REC high against a REC low reference."""
    on = driver_energy(recycling)
    off = driver_energy(reference)
    if not off > 0:
        raise MeasureError(f"reference driver energy of {off:g} pJ/b is not positive")
    return (off - on) / off * 100


# ----------------------------------------------------------------------------
# Gate timing
# ----------------------------------------------------------------------------

def on_intervals(t, v, vdd, off_rail, fraction=0.1):
    """Intervals in which a gate lies further than fraction*vdd from its off rail.

    off_rail is 0 for an NMOS gate and 1 for a PMOS gate.
    """
    t, v = _waveform(t, v)
    if off_rail not in (0, 1):
        raise MeasureError("off_rail must be 0 or 1")
    level = fraction * vdd if off_rail == 0 else (1 - fraction) * vdd
    on = v > level if off_rail == 0 else v < level
    starts = [t[0]] if on[0] else []
    ends = []
    for index in np.nonzero(on[1:] != on[:-1])[0]:
        v0, v1 = v[index], v[index + 1]
        time = t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
        (starts if on[index + 1] else ends).append(time)
    if on[-1]:
        ends.append(t[-1])
    return list(zip(starts, ends))


def pulse_widths(intervals, t0, t1):
    """Durations of the intervals that lie wholly inside [t0, t1]."""
    widths = [b - a for a, b in intervals if a > t0 and b < t1]
    if not widths:
        raise MeasureError("no whole gate pulse inside the window")
    return np.array(widths)


def least_gap(switch, output):
    """Least separation between any switch interval and any output interval.

    An overlap counts as a negative gap.
    """
    if not switch or not output:
        raise MeasureError("no switch pulse or no output-device interval")
    best = None
    for a, b in switch:
        for x, y in output:
            if y <= a:
                gap = a - y
            elif x >= b:
                gap = x - b
            else:
                gap = -(min(b, y) - max(a, x))
            best = gap if best is None else min(best, gap)
    return best


def gate_windows(first_off, then_on, ui):
    """Time from each turn-off of one output device to the next turn-on of the other."""
    windows = []
    for _, end in first_off:
        starts = [start for start, _ in then_on if end < start < end + ui]
        if starts:
            windows.append(starts[0] - end)
    if not windows:
        raise MeasureError("no output-device window found")
    return np.array(windows)


def mismatch_pct(a, b):
    """Difference of two positive durations as a share of the longer one."""
    if not (a > 0 and b > 0):
        raise MeasureError("durations must be positive")
    return abs(a - b) / max(a, b) * 100


# ----------------------------------------------------------------------------
# Pad waveforms
# ----------------------------------------------------------------------------

def high_low_times(t, v, level, t0, t1):
    """Mean high and low times of a toggling waveform over [t0, t1]."""
    t, v = _waveform(t, v)
    edges = crossings(t, v, level)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 5:
        raise MeasureError(f"only {edges.size} crossings of {level:g} V in the window")
    middle = 0.5 * (edges[1:] + edges[:-1])
    high = np.interp(middle, t, v) > level
    spans = np.diff(edges)
    if high.all() or not high.any():
        raise MeasureError("the waveform does not toggle about the level")
    return float(spans[high].mean()), float(spans[~high].mean())


def mean_level(t, v, t0, t1):
    return window_integral(t, v, t0, t1) / (t1 - t0)


def first_edge_shift(edges, ui, burst):
    """Lag of the first of a burst of edges one UI apart, against the later ones."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < burst or burst < 4:
        raise MeasureError(f"{edges.size} edges where a burst of {burst} was expected")
    steady = edges[2:burst] - np.arange(2, burst) * ui
    if np.ptp(steady) > 0.25 * ui:
        raise MeasureError("the burst's edges are not one UI apart")
    return float(edges[0] - np.median(steady))
