# ============================================================================
# delay.py                 Strobe delay per code from paired edges
# ============================================================================

from dataclasses import dataclass

import numpy as np


class DelayError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

@dataclass
class Edges:
    rise: np.ndarray
    fall: np.ndarray
    runts: int


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise DelayError("waveform needs equal 1-D time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DelayError("waveform holds non-finite samples")
    if np.any(np.diff(t) < 0):
        raise DelayError("time runs backwards")
    return t, v


def edges(t, v, low, high):
    """Full-swing edges, timed where they cross the middle of low and high.

    An edge counts only once the waveform has gone from beyond one threshold
    to beyond the other. A swing that crosses the middle and turns back is a
    runt.
    """
    if not low < high:
        raise DelayError("the low threshold must lie below the high one")
    t, v = _waveform(t, v)
    middle = 0.5 * (low + high)
    rise, fall = [], []
    runts = 0
    state = 0 if v[0] < low else 1 if v[0] > high else None
    crossing = None
    for k in range(1, v.size):
        v0, v1 = v[k - 1], v[k]
        if (v0 - middle) * (v1 - middle) < 0 or (v1 == middle and v0 != middle):
            at = t[k - 1] + (middle - v0) / (v1 - v0) * (t[k] - t[k - 1])
            if crossing is not None and crossing[1] != (v1 > v0):
                runts += 1
            crossing = (at, v1 > v0)
        if v1 > high and state != 1:
            if state == 0:
                rise.append(crossing[0])
            state, crossing = 1, None
        elif v1 < low and state != 0:
            if state == 1:
                fall.append(crossing[0])
            state, crossing = 0, None
    return Edges(np.array(rise), np.array(fall), runts)


# ----------------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------------

def follow(start, stages, max_hop):
    """Carry each start edge through a chain of stages, pairing by time.

    stages[k] holds the edge times of stage k, in the polarity that the
    start edges cause there. Each edge is taken as the first one of stage k
    after its crossing at stage k - 1 and must come within max_hop of it, so
    a lost edge shows as a hop of a period. Every edge of every stage must
    be explained by exactly one edge before it, so a double edge shows too.
    Start edges that have not reached the last stage by the end of the
    record are dropped.

    Returns the crossing times, one row per start edge kept and one column
    per stage.
    """
    start = np.asarray(start, dtype=float)
    if start.ndim != 1 or start.size == 0:
        raise DelayError("no start edges")
    if max_hop <= 0:
        raise DelayError("max_hop must be positive")
    columns = []
    previous = start
    for index, times in enumerate(stages):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1:
            raise DelayError(f"stage {index} edges are not a list of times")
        if np.any(np.diff(times) <= 0):
            raise DelayError(f"stage {index} edges are not in order")
        position = np.searchsorted(times, previous, side="right")
        kept = position < times.size
        position = position[kept]
        if position.size == 0:
            raise DelayError(f"no edge reached stage {index}")
        if np.any(np.diff(position) != 1):
            raise DelayError(f"stage {index} lost an edge, or two edges merged")
        if position[0] != 0 or position[-1] != times.size - 1:
            raise DelayError(f"stage {index} has an edge that nothing before it explains")
        hop = times[position] - previous[kept]
        if np.any(hop > max_hop):
            worst = int(np.argmax(hop))
            raise DelayError(f"stage {index}: edge {worst} took {hop[worst]:.3e} s, "
                             f"beyond {max_hop:.3e} s")
        columns = [column[kept] for column in columns]
        columns.append(times[position])
        previous = times[position]
    return np.column_stack(columns)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def seen_codes(crossings, switch_times, switch_stage, guard, settle=None):
    """The thermometer code that each edge saw on its way through the line.

    crossings[e, k] is edge e's crossing at stage k; line j switched on at
    switch_times[j] and loads stage switch_stage[j]. An edge sees line j
    when it crosses that stage more than settle (guard if not given) after
    the switch, and misses it when it crosses more than guard before. An
    edge in between for any line, or whose lines seen are not 0..c-1, gets
    -1.
    """
    crossings = np.atleast_2d(np.asarray(crossings, dtype=float))
    switch_times = np.asarray(switch_times, dtype=float)
    switch_stage = np.asarray(switch_stage, dtype=int)
    if switch_times.shape != switch_stage.shape or switch_times.ndim != 1:
        raise DelayError("switch times and stages must be equal 1-D arrays")
    if np.any(np.diff(switch_times) <= 0):
        raise DelayError("switch times must rise with the line number")
    if np.any(switch_stage < 0) or np.any(switch_stage >= crossings.shape[1]):
        raise DelayError("a line loads a stage outside the chain")
    settle = guard if settle is None else settle
    if guard < 0 or settle < 0:
        raise DelayError("guard and settle must not be negative")
    margin = crossings[:, switch_stage] - switch_times[None, :]
    seen = margin > settle
    missed = margin < -guard
    clear = np.all(seen | missed, axis=1)
    count = seen.sum(axis=1)
    prefix = np.arange(switch_times.size)[None, :] < count[:, None]
    valid = clear & np.all(seen == prefix, axis=1)
    return np.where(valid, count, -1)


def code_table(codes, delays, code_count, spread):
    """Mean delay of each code 0..code_count-1 from the edges that saw it.

    Every code must have an edge, and the edges of one code must agree
    within spread.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1:
        raise DelayError("codes and delays must be equal 1-D arrays")
    table = np.empty(code_count)
    for code in range(code_count):
        samples = delays[codes == code]
        if samples.size == 0:
            raise DelayError(f"no clean edge saw code {code}")
        if samples.max() - samples.min() > spread:
            raise DelayError(f"edges of code {code} differ by "
                             f"{samples.max() - samples.min():.3e} s")
        table[code] = samples.mean()
    return table


@dataclass
class Steps:
    step_max: float
    step_min: float
    range: float
    unit: float


def steps(table):
    """Largest and smallest step, range and mean unit of a delay table."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2:
        raise DelayError("a delay table needs two codes or more")
    if not np.all(np.isfinite(table)):
        raise DelayError("the delay table holds non-finite values")
    difference = np.diff(table)
    span = table[-1] - table[0]
    return Steps(float(difference.max()), float(difference.min()), float(span),
                 float(span / (table.size - 1)))


def largest_jump(delays):
    """Largest change of delay between consecutive edges."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise DelayError("a jump needs two edges or more")
    return float(np.max(np.abs(np.diff(delays))))


def transition_time(t, v, crossing, low, high):
    """Transition time of the edge through one mid crossing, low to high.

    The edge starts at the last crossing of its starting level before the
    mid crossing and ends at the first crossing of its final level after it.
    """
    t, v = _waveform(t, v)
    if not low < high:
        raise DelayError("the low threshold must lie below the high one")
    if not t[0] < crossing < t[-1]:
        raise DelayError("the crossing lies outside the waveform")
    rising = np.interp(crossing + 1e-15, t, v) > np.interp(crossing - 1e-15, t, v)
    start_level, end_level = (low, high) if rising else (high, low)
    starts = _crossing_times(t, v, start_level)
    ends = _crossing_times(t, v, end_level)
    starts, ends = starts[starts <= crossing], ends[ends >= crossing]
    if starts.size == 0 or ends.size == 0:
        raise DelayError(f"the edge at {crossing:.4e} s is not a full swing")
    return float(ends[0] - starts[-1])


def _crossing_times(t, v, level):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def phases_covered(switch_times, first_edge, period, count=8):
    """How many of count equal phases of the strobe the switch times fall in."""
    switch_times = np.asarray(switch_times, dtype=float)
    if period <= 0 or count < 1:
        raise DelayError("period and count must be positive")
    phase = np.mod(switch_times - first_edge, period) / period
    return int(np.unique(np.floor(phase * count).astype(int) % count).size)


def both_edges(rise_table, fall_table):
    """Steps over the rising and the falling strobe together.

    The largest step and smallest step are the worse of the two tables, and
    the range and mean unit are the smaller.
    """
    rise, fall = steps(rise_table), steps(fall_table)
    if len(rise_table) != len(fall_table):
        raise DelayError("the rising and falling tables differ in length")
    narrow = rise if rise.range <= fall.range else fall
    return Steps(max(rise.step_max, fall.step_max), min(rise.step_min, fall.step_min),
                 narrow.range, narrow.unit)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise DelayError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise DelayError("values are not finite")
    return float(values[np.argmax(np.abs(values))])


# ----------------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------------

def supply_change(launch, delays, reference_launch, reference_delays, down, stop,
                  tail=10e-9, skew=100e-12, agree=1e-12):
    """Delay change through a supply step that starts at down, against a run without it.

    The regulator is still settling when the step comes, so each edge is
    compared with the edge of the reference run launched within skew of it,
    and only the first and last edge may have none. Before down the two
    runs must agree within agree. The transient change
    is the worst change of any edge out from down to stop, the static one
    the mean of the last two, and the drift the spread of the changes of
    the edges out in the last tail before stop.
    """
    launch, delays = _edge_list(launch, delays, "step run")
    reference_launch, reference_delays = _edge_list(reference_launch, reference_delays,
                                                    "reference run")
    if not down < stop - tail:
        raise DelayError("the hold after the supply step is shorter than its tail")
    if skew <= 0 or agree <= 0:
        raise DelayError("skew and agree must be positive")

    nearest = np.clip(np.searchsorted(reference_launch, launch), 1, reference_launch.size - 1)
    nearest -= ((launch - reference_launch[nearest - 1])
                < (reference_launch[nearest] - launch)).astype(int)
    paired = np.abs(reference_launch[nearest] - launch) <= skew
    if not np.all(paired[1:-1]):
        raise DelayError("an edge of the step run has no partner in the reference run")
    if np.unique(nearest[paired]).size != np.count_nonzero(paired):
        raise DelayError("two edges paired with one reference edge")
    exits = launch[paired] + delays[paired]
    change = delays[paired] - reference_delays[nearest[paired]]

    before = exits < down
    during = (exits >= down) & (exits <= stop)
    last = during & (exits > stop - tail)
    if np.count_nonzero(before) < 2 or np.count_nonzero(last) < 4:
        raise DelayError("too few paired edges either side of the supply step")
    if np.any(np.abs(change[before]) > agree):
        raise DelayError(f"the runs differ by {np.max(np.abs(change[before])):.3e} s "
                         "before the supply step")
    return {
        "transient": worst(change[during]),
        "static": float(np.mean(change[last][-2:])),
        "drift": float(np.ptp(change[last])),
    }


def _edge_list(launch, delays, name):
    launch = np.asarray(launch, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if launch.ndim != 1 or launch.shape != delays.shape or launch.size < 2:
        raise DelayError(f"{name}: launch times and delays must be equal 1-D arrays")
    if not (np.all(np.isfinite(launch)) and np.all(np.isfinite(delays))):
        raise DelayError(f"{name}: launch times or delays are not finite")
    if np.any(np.diff(launch) <= 0):
        raise DelayError(f"{name}: launch times are not in order")
    return launch, delays


def worst_code(changes):
    """The code whose change is largest in magnitude, and that magnitude.

    changes maps each code to its change. A tie goes to the lower code.
    """
    if not changes:
        raise DelayError("no codes to pick from")
    codes = sorted(changes)
    try:
        values = np.array([changes[code] for code in codes], dtype=float)
    except (TypeError, ValueError):
        raise DelayError("every code needs one finite change") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise DelayError("every code needs one finite change")
    index = int(np.argmax(np.abs(values)))
    return codes[index], float(abs(values[index]))


# ----------------------------------------------------------------------------
# Regulator level and start-up
# ----------------------------------------------------------------------------

def window_mean(t, v, start, stop):
    """Time average of a waveform from start to stop, by the trapezoid rule."""
    t, v = _waveform(t, v)
    if not start < stop:
        raise DelayError("an average window must start before it stops")
    if start < t[0] or stop > t[-1]:
        raise DelayError(f"the window {start:.4e} to {stop:.4e} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise DelayError(f"fewer than two samples from {start:.4e} to {stop:.4e} s")
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def load_change(idle, loaded):
    """Change of a supply from idle to loaded, in % of the loaded level, as a magnitude."""
    if not (np.isfinite(idle) and np.isfinite(loaded)) or loaded <= 0 or idle <= 0:
        raise DelayError(f"levels {idle!r} and {loaded!r} V are not positive numbers")
    return float(abs(idle - loaded) / loaded * 100)


def settle_time(t, v, final_from, final_to, band):
    """When a waveform last enters a band about its final level and stays there.

    The final level is the mean from final_from to final_to, and the band
    is a fraction of it. The waveform must lie inside the band over the
    whole final window and must start outside it.
    """
    t, v = _waveform(t, v)
    if not 0 < band < 1:
        raise DelayError("the band must be a fraction between 0 and 1")
    final = window_mean(t, v, final_from, final_to)
    if final <= 0:
        raise DelayError(f"the final level {final:.4g} is not positive")
    outside = np.abs(v - final) > band * final
    tail = t >= final_from
    if np.any(outside & tail):
        raise DelayError("the waveform leaves its band inside the final window")
    if not outside[0]:
        raise DelayError("the waveform starts inside its band, so no settling is seen")
    last = int(np.nonzero(outside)[0][-1])
    edge = final * (1 + band) if v[last] > final else final * (1 - band)
    v0, v1 = v[last], v[last + 1]
    return float(t[last] + (edge - v0) / (v1 - v0) * (t[last + 1] - t[last]))


# ----------------------------------------------------------------------------
# Burst start
# ----------------------------------------------------------------------------

@dataclass
class Burst:
    launch: np.ndarray
    deviation: np.ndarray
    settled_rise: float
    settled_fall: float
    drift: float


def burst_deviation(rise_launch, rise_delays, fall_launch, fall_delays, tail):
    """Delay of every edge of a burst against the settled delay of its polarity.

    The settled delay of each polarity is the mean over its edges launched
    within tail of the last edge of the run, and drift is the larger spread
    of those edges. Returns the edges of both polarities in launch order.
    """
    rise_launch, rise_delays = _edge_list(rise_launch, rise_delays, "rising edges")
    fall_launch, fall_delays = _edge_list(fall_launch, fall_delays, "falling edges")
    if tail <= 0:
        raise DelayError("the settled tail must be positive")
    end = max(rise_launch[-1], fall_launch[-1])
    settled, spread = [], []
    for launch, delays in ((rise_launch, rise_delays), (fall_launch, fall_delays)):
        last = launch >= end - tail
        if np.count_nonzero(last) < 4:
            raise DelayError("fewer than four edges of a polarity in the settled tail")
        settled.append(float(np.mean(delays[last])))
        spread.append(float(np.ptp(delays[last])))
    launch = np.concatenate((rise_launch, fall_launch))
    deviation = np.concatenate((rise_delays - settled[0], fall_delays - settled[1]))
    order = np.argsort(launch, kind="stable")
    if np.any(np.diff(launch[order]) <= 0):
        raise DelayError("a rising and a falling edge were launched together")
    return Burst(launch[order], deviation[order], settled[0], settled[1], max(spread))


def preamble(launch, deviation, unit, tolerance):
    """Time from the first edge to the edge from which every later edge lies
    within tolerance of its settled delay, in units of unit.
    """
    launch, deviation = _edge_list(launch, deviation, "burst")
    if unit <= 0 or tolerance <= 0:
        raise DelayError("unit and tolerance must be positive")
    outside = np.abs(deviation) > tolerance
    if outside[-1]:
        raise DelayError("the last edge of the burst is still outside the tolerance")
    if not outside.any():
        return 0.0
    first_inside = int(np.nonzero(outside)[0][-1]) + 1
    return float((launch[first_inside] - launch[0]) / unit)


# ----------------------------------------------------------------------------
# Slicers on the spine
# ----------------------------------------------------------------------------

def phase_times(clock):
    """High and low time of a clock from its full-swing edges.

    Each rising edge is paired with the first falling edge after it for a
    high time, and each falling edge with the first rising edge after it for
    a low time.
    """
    rise = np.asarray(clock.rise, dtype=float)
    fall = np.asarray(clock.fall, dtype=float)
    if clock.runts:
        raise DelayError(f"the clock has {clock.runts} runts")
    for name, times in (("rising", rise), ("falling", fall)):
        if times.ndim != 1 or times.size < 2:
            raise DelayError(f"fewer than two {name} edges")
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise DelayError(f"the {name} edges are not finite times in order")

    def after(starts, ends):
        index = np.searchsorted(ends, starts, side="right")
        kept = index < ends.size
        return ends[index[kept]] - starts[kept]

    high, low = after(rise, fall), after(fall, rise)
    if high.size == 0 or low.size == 0:
        raise DelayError("no whole high or low phase")
    return high, low


def rise_spacing(first, second, period):
    """Time from each rising edge of one clock to the next one of a second.

    Every spacing must lie inside one period, so that a lost edge shows.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or second.ndim != 1 or first.size < 2 or second.size < 2:
        raise DelayError("a spacing needs two edges or more of each clock")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise DelayError("the edges are not finite")
    index = np.searchsorted(second, first, side="right")
    kept = index < second.size
    spacing = second[index[kept]] - first[kept]
    if spacing.size == 0 or np.any(spacing >= period):
        raise DelayError("a rising edge of the second clock is missing")
    return spacing


def sample(t, v, times):
    """Waveform values at the given times, which must lie inside it."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise DelayError("a sampling time lies outside the waveform")
    return np.interp(times, t, v)


def slicer_errors(t, data, reference, q, rises, level, least):
    """Wrong decisions of a slicer that evaluates at each rising clock edge.

    The expected bit is data above reference at the rising edge, where the
    two must lie at least least apart, so that no edge falls inside a data
    transition. The decision is q above level at the next rising edge, the
    latest time at which the output still holds it. Returns the count of
    wrong decisions and of decisions compared.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 2:
        raise DelayError("a decision needs two rising edges")
    if least <= 0:
        raise DelayError("the least input must be positive")
    difference = sample(t, data, rises[:-1]) - sample(t, reference, rises[:-1])
    if np.any(np.abs(difference) < least):
        at = rises[int(np.argmin(np.abs(difference)))]
        raise DelayError(f"the input at {at:.4e} s lies within {least:.3g} V of the reference")
    expected = difference > 0
    decided = sample(t, q, rises[1:]) > level
    return int(np.count_nonzero(expected != decided)), int(expected.size)


def precharge_levels(t, nodes, rises):
    """The lowest of the given nodes at each rising clock edge."""
    if not nodes:
        raise DelayError("no precharged nodes given")
    return np.min([sample(t, v, rises) for v in nodes], axis=0)


def recharge_margins(t, nodes, falls, rises, level):
    """Time left in each low phase once every node has recharged above level.

    Each low phase runs from a falling edge to the first rising edge after
    it. A node counts as recharged from its last upward crossing of level
    in that phase. A phase in which a node is still below level at the
    rising edge gives minus the time that the node would need at its last
    slope there, so a short recharge reads as a small negative margin and a
    stuck node as a large one.
    """
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if not nodes:
        raise DelayError("no precharged nodes given")
    waves = [_waveform(t, v) for v in nodes]
    t = waves[0][0]
    index = np.searchsorted(rises, falls, side="right")
    kept = index < rises.size
    margins = []
    for fall, rise in zip(falls[kept], rises[index[kept]]):
        inside = (t >= fall) & (t <= rise)
        if np.count_nonzero(inside) < 3:
            raise DelayError(f"fewer than three samples in the low phase at {fall:.4e} s")
        worst = np.inf
        for _, v in waves:
            tt, vv = t[inside], v[inside]
            if vv[-1] > level:
                below = np.nonzero(vv <= level)[0]
                if below.size == 0:
                    margin = rise - fall
                else:
                    k = below[-1]
                    crossed = tt[k] + (level - vv[k]) / (vv[k + 1] - vv[k]) * (tt[k + 1] - tt[k])
                    margin = rise - crossed
            else:
                slope = (vv[-1] - vv[-2]) / (tt[-1] - tt[-2])
                margin = -(level - vv[-1]) / slope if slope > 0 else -(rise - fall)
                margin = max(margin, -(rise - fall))
            worst = min(worst, margin)
        margins.append(worst)
    if not margins:
        raise DelayError("no whole low phase")
    return np.array(margins)
