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


def _positive(value, name):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"{name} of {value:g} is not a positive number")
    return value


def equal_swing_saving(recycling, reference, second, swing_on, swing_reference, swing_second):
    """Saving with REC high against REC low scaled to the same far-pad swing.

    reference is REC low at the product's REC-low code and second is REC low
    at another code (None where its far-pad swing cannot be measured), each
    an energy split in pJ/b; the swings are in volts.
    The reference's load energy is scaled by the swing ratio, so a REC-high
    swing beyond every REC-low case is extrapolated. The cost per volt of
    swing at the second code checks that scaling.
    """
    on = driver_energy(recycling)
    driver_energy(reference)
    swing_on = _positive(swing_on, "REC-high swing")
    swing_reference = _positive(swing_reference, "reference swing")
    if not recycling["switchdrive"] > reference["switchdrive"]:
        raise MeasureError("the REC-high case draws no more switch drive than REC low, "
                           "so the modes look swapped")
    cost = _positive(reference["load"], "reference load energy") / swing_reference
    reference_pj = _positive(reference["predrive"], "reference pre-drive energy") + cost * swing_on
    result = {
        "saving_pct": (reference_pj - on) / reference_pj * 100,
        "saving_pj": reference_pj - on,
        "reference_pj": reference_pj,
        "cost_per_volt": cost,
    }

    # The second code's check is left out only where its swing could not be
    # measured (a closed eye), never for a bad energy split.
    if second is None:
        return result
    driver_energy(second)
    if not recycling["switchdrive"] > second["switchdrive"]:
        raise MeasureError("the REC-high case draws no more switch drive than REC low, "
                           "so the modes look swapped")
    cost_second = _positive(second["load"], "second-code load energy") / \
        _positive(swing_second, "second-code swing")
    result["cost_per_volt_second"] = cost_second
    result["cost_mismatch_pct"] = abs(cost_second - cost) / cost * 100
    return result


def recpulse_share(recycling, reference, driver_saving_pj):
    """recpulse's extra energy with REC high, and its ratio to the driver's saving."""
    extra = float(recycling["recpulse"]) - float(reference["recpulse"])
    if not np.isfinite(extra):
        raise MeasureError("recpulse energy is not finite")
    saving = float(driver_saving_pj)
    if not (np.isfinite(saving) and saving > 0):
        raise MeasureError(f"the driver saves {saving:g} pJ/b, so recpulse's share is not defined")
    return extra, extra / saving


# ----------------------------------------------------------------------------
# Far-pad swing
# ----------------------------------------------------------------------------

def transition_crossings(t, v, level, t_first, bits, ui, reach=2.0):
    """Crossing of level in the new bit's direction after each launching
    boundary that a transition follows, as (bit index, time) pairs.

    bits[k] starts at t_first + k*ui at the launching end. Every transition
    must reach its crossing within reach UI, so a closed or reversed pad fails.
    """
    t, v = _waveform(t, v)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 3 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bits must be a 1-D list of at least three 0s and 1s")
    if ui <= 0 or reach <= 0:
        raise MeasureError("UI and reach must be positive")
    above = v > level
    found = []
    for k in np.nonzero(bits[1:] != bits[:-1])[0]:
        boundary = t_first + (k + 1) * ui
        if boundary <= t[0] or boundary + reach * ui > t[-1]:
            raise MeasureError("a transition's search span runs outside the waveform")
        start = np.searchsorted(t, boundary)
        stop = np.searchsorted(t, boundary + reach * ui)
        wanted = bool(bits[k + 1])
        turns = np.nonzero((above[start:stop] == wanted) & (above[start - 1:stop - 1] != wanted))[0]
        if turns.size == 0:
            raise MeasureError(f"no crossing within {reach:g} UI of the transition at bit {k + 1}")
        index = start + turns[0]
        v0, v1 = v[index - 1], v[index]
        found.append((int(k), t[index - 1] + (level - v0) / (v1 - v0) * (t[index] - t[index - 1])))
    if not found:
        raise MeasureError("the bits hold no transition")
    return found


def bit_latency(t, v, level, t_first, bits, ui, reach=2.0):
    """Median delay from each launching boundary with a transition to its crossing."""
    found = transition_crossings(t, v, level, t_first, bits, ui, reach)
    return float(np.median([crossing - (t_first + (k + 1) * ui) for k, crossing in found]))


def far_swing(t, v, level, t_first, bits, ui, reach=2.0):
    """Mean far-pad level at the end of each bit that a transition follows, high less low.

    The end of such a bit is where the far pad turns, the highest level of a 1
    and the lowest of a 0 within the UI before the transition's own crossing
    of level, so the figure follows the pad's latency at every corner. Half a
    UI after its crossing the pad must have moved a quarter of the swing.
    """
    t, v = _waveform(t, v)
    bits = np.asarray(bits)
    found = transition_crossings(t, v, level, t_first, bits, ui, reach)
    turns, moves = {0: [], 1: []}, []
    for k, crossing in found:
        if crossing - ui < t[0] or crossing + 0.5 * ui > t[-1]:
            raise MeasureError("a bit's end runs outside the waveform")
        inside = (t >= crossing - ui) & (t <= crossing)
        sign = 1 if bits[k] else -1
        turn = sign * (sign * v[inside]).max()
        turns[int(bits[k])].append(turn)
        moves.append(sign * (turn - np.interp(crossing + 0.5 * ui, t, v)))
    if not turns[0] or not turns[1]:
        raise MeasureError("the bits need both a rising and a falling transition")
    swing = float(np.mean(turns[1]) - np.mean(turns[0]))
    if not swing > 0:
        raise MeasureError(f"the far pad swings {swing:g} V against the data")
    if min(moves) < 0.25 * swing:
        raise MeasureError("the far pad does not turn towards every next bit")
    return swing


def worst_offset(levels, centre):
    """Largest absolute distance of any level from centre."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)) or not np.isfinite(centre):
        raise MeasureError("levels must be finite and not empty")
    return float(np.max(np.abs(levels - centre)))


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


def worst_duty_error(pairs):
    """Largest |high - low| over (high, low) pairs of near-pad times."""
    errors = [abs(float(high) - float(low)) for high, low in pairs]
    if not errors or not all(np.isfinite(errors)):
        raise MeasureError("duty needs finite high and low times")
    return max(errors)


def mean_level(t, v, t0, t1):
    return window_integral(t, v, t0, t1) / (t1 - t0)


def settled_level(t, v, t0, t1):
    """Mean of v over [t0, t1] and its change from the equal window just before.

    Over a repeating pattern a settled level gives the same mean in two whole
    periods in a row, so the change shows what is left of the settling.
    """
    if not t1 > t0:
        raise MeasureError("the judged window is empty or reversed")
    level = mean_level(t, v, t0, t1)
    return level, level - mean_level(t, v, 2 * t0 - t1, t0)


def first_edge_shift(edges, ui, burst):
    """Lag of the first of a burst of edges one UI apart, against the later ones."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < burst or burst < 4:
        raise MeasureError(f"{edges.size} edges where a burst of {burst} was expected")
    steady = edges[2:burst] - np.arange(2, burst) * ui
    if np.ptp(steady) > 0.25 * ui:
        raise MeasureError("the burst's edges are not one UI apart")
    return float(edges[0] - np.median(steady))
