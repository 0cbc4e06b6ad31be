# ============================================================================
# lane.py                  Judged figures of the transistor lane
# ============================================================================

import re
from dataclasses import dataclass, field

import numpy as np

from isocharge.measure import MeasureError, _bits, _waveform, compare_bits, open_run

PRBS_PERIOD = 127
SHARED_OVER = 8


# ----------------------------------------------------------------------------
# Edges and words
# ----------------------------------------------------------------------------

def edges(t, v, level, direction):
    """Crossings of level in one direction (+1 rising, -1 falling)."""
    t, v = _waveform(t, v)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == (direction > 0)]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def read_words(t, clkdiv, outputs, level, after, min_words=4):
    """Deserialiser bits read at every falling CLKDIV edge after a time.

    outputs holds Q0..Q3 with Q0 the oldest bit. deser4 moves its outputs
    near the rising CLKDIV edge, so the falling edge is the stable one.
    """
    if len(outputs) != 4:
        raise MeasureError("a word needs exactly four outputs")
    falls = edges(t, clkdiv, level, -1)
    falls = falls[falls > after]
    if falls.size < min_words:
        raise MeasureError(f"only {falls.size} falling CLKDIV edges after {after:.3e} s")
    t, _ = _waveform(t, clkdiv)
    outputs = [_waveform(t, q)[1] for q in outputs]
    bits = [int(np.interp(edge, t, q) > level) for edge in falls for q in outputs]
    return bits, falls


# ----------------------------------------------------------------------------
# Bit judgement
# ----------------------------------------------------------------------------

@dataclass
class Segment:
    """One simulated run of the lane and the PRBS bits that it owns.

    sent[k] is PRBS bit (first_index + k) mod 127. The run owns the bits
    sent[own_start:own_stop]; the rest are its preamble and tail.
    """
    even: list
    odd: list
    sent: list
    first_index: int
    own_start: int
    own_stop: int
    min_overlap: int = 24
    matches: dict = field(default_factory=dict)


def match_slicer(received, sent, min_overlap):
    """Lag and errors of one slicer's stream, which takes every second bit."""
    return compare_bits(received, sent, step=2, min_overlap=min_overlap)


def interleaved(even_lag, odd_lag):
    """The odd slicer must take the bit next to the even slicer's."""
    return abs(odd_lag - even_lag) == 1


def judge_bits(segments, period=PRBS_PERIOD):
    """Errors over the PRBS period, each bit judged by the run that owns it.

    Returns (errors, compared, interleave_ok). A run whose slicers do not
    interleave counts every bit that it compares as an error. A bit owned by
    two runs is a fault of the bench and fails.
    """
    if not segments:
        raise MeasureError("no lane segments to judge")
    judged = {}
    all_interleaved = True
    for number, segment in enumerate(segments):
        sent = _bits(segment.sent, "sent bits")
        if not 0 <= segment.own_start < segment.own_stop <= sent.size:
            raise MeasureError(f"segment {number} owns bits outside its run")
        even = match_slicer(segment.even, sent, segment.min_overlap)
        odd = match_slicer(segment.odd, sent, segment.min_overlap)
        segment.matches = {"even": even, "odd": odd}
        ok = interleaved(even[2], odd[2])
        all_interleaved = all_interleaved and ok
        for stream, (_, _, lag) in ((segment.even, even), (segment.odd, odd)):
            stream = _bits(stream, "received bits")
            for k, bit in enumerate(stream):
                position = lag + 2 * k
                if not segment.own_start <= position < segment.own_stop:
                    continue
                index = (segment.first_index + position) % period
                wrong = bit != sent[position] or not ok
                if index in judged:
                    # Slicers of one run on the same bits have already failed
                    # to interleave, so the bit counts once, as an error.
                    if judged[index][0] != number:
                        raise MeasureError(f"PRBS bit {index} is judged by two runs")
                    wrong = True
                judged[index] = (number, int(wrong))
    compared = len(judged)
    errors = sum(wrong for _, wrong in judged.values())
    return errors, compared, int(all_interleaved)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def eye_passing(t, v, level, ui, t_first, bits, offsets):
    """Sampling offsets (in UI) at which every bit lies on its own side."""
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    if ui <= 0:
        raise MeasureError("UI must be positive")
    sample_times = t_first + (np.arange(bits.size)[None, :] + offsets[:, None]) * ui
    if sample_times.min() < t[0] or sample_times.max() > t[-1]:
        raise MeasureError("the bits and the search span run outside the waveform")
    decided = np.interp(sample_times, t, v) > level
    return np.all(decided == bits.astype(bool)[None, :], axis=1)


def eye_width_segments(runs, level, ui, span=(-1.0, 8.0), points_per_ui=400):
    """Horizontal eye at a level over several runs, in UI.

    runs holds (t, v, t_first, bits) for each run, bits[k] occupying
    [t_first + k*ui, t_first + (k+1)*ui) give or take the latency, which is
    searched over span and is the same for every run. An offset passes only
    where it passes in every run; the width is the longest passing stretch.
    """
    if not runs:
        raise MeasureError("no runs for the eye")
    offsets = np.arange(span[0] * points_per_ui, span[1] * points_per_ui) / points_per_ui
    passing = np.ones(offsets.size, dtype=bool)
    for t, v, t_first, bits in runs:
        passing &= eye_passing(t, v, level, ui, t_first, bits, offsets)
    best = open_run(passing)
    return best[0] / points_per_ui


def model_eye_error_pct(model_eye, lane_eye):
    """Eye width of the model against the transistor lane's, in percent of the lane's."""
    widths = []
    for name, value in (("model", model_eye), ("lane", lane_eye)):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"the {name} eye width {value!r} is not a number") from None
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"the {name} eye width {value} is not a width")
        widths.append(value)
    model_eye, lane_eye = widths
    if lane_eye == 0:
        raise MeasureError("the lane's eye is closed, so there is nothing to compare with")
    return 100 * abs(model_eye - lane_eye) / lane_eye


# ----------------------------------------------------------------------------
# Energy and reference
# ----------------------------------------------------------------------------

def slice_energy(energy, own_rails, shared_rails, bits, shared_over=SHARED_OVER):
    """Energy per DQ bit, with the strobe path's share divided over the byte.

    energy maps each rail to the joules that it delivered over the judged
    bits. Returns (total, own, shared) in joules per bit.
    """
    if bits <= 0 or shared_over <= 0:
        raise MeasureError("bit count and sharing must be positive")
    missing = [rail for rail in (*own_rails, *shared_rails) if rail not in energy]
    if missing:
        raise MeasureError("no energy for " + ", ".join(missing))
    values = [energy[rail] for rail in (*own_rails, *shared_rails)]
    if not all(np.isfinite(values)):
        raise MeasureError("energy holds non-finite values")
    own = sum(energy[rail] for rail in own_rails) / bits
    shared = sum(energy[rail] for rail in shared_rails) / bits / shared_over
    return own + shared, own, shared


def ripple(windows):
    """Largest peak-to-peak excursion over several windows of one node."""
    if not windows:
        raise MeasureError("no windows for the ripple")
    spans = []
    for values in windows:
        values = np.asarray(values, dtype=float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise MeasureError("a ripple window is empty or not finite")
        spans.append(float(values.max() - values.min()))
    return max(spans)


# ----------------------------------------------------------------------------
# Timing of the stand-ins and the capture latches
# ----------------------------------------------------------------------------

def paired_skews(victim_times, aggressor_times, window):
    """Each aggressor crossing less the nearest victim crossing within window.

    Only pairs closer than window are kept, since the two patterns do not
    switch at every boundary together. Pass crossings of one direction.
    """
    victim = np.sort(np.asarray(victim_times, dtype=float))
    aggressor = np.asarray(aggressor_times, dtype=float)
    if victim.size == 0 or aggressor.size == 0:
        raise MeasureError("no crossings to pair")
    right = np.clip(np.searchsorted(victim, aggressor), 0, victim.size - 1)
    left = np.maximum(right - 1, 0)
    nearest = np.where(np.abs(aggressor - victim[left]) <= np.abs(aggressor - victim[right]),
                       victim[left], victim[right])
    skew = aggressor - nearest
    return skew[np.abs(skew) < window]


def crossing_skew(pairs, window):
    """Mean and largest skew over (victim, aggressor) crossing sets.

    Each set holds crossings of one direction, so that a rise is never
    paired with a fall. The skew is positive when the aggressor is late.
    """
    skews = np.concatenate([paired_skews(victim, aggressor, window)
                            for victim, aggressor in pairs])
    if skews.size < 4:
        raise MeasureError(f"only {skews.size} aggressor crossings pair with the victim")
    return float(skews.mean()), float(skews[np.argmax(np.abs(skews))])


def crossing_delay(t, v, level, boundaries, bits):
    """Mean time from each transition's bit boundary to its crossing.

    A transition is paired with the first crossing in its own direction
    after its boundary. The previous crossing in that direction lies at
    least two UI back, so delays of up to two UI are found without a
    whole-UI slip.
    """
    bits = _bits(bits, "bits")
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size != bits.size:
        raise MeasureError("one boundary per bit is needed")
    crossings = {1: edges(t, v, level, 1), -1: edges(t, v, level, -1)}
    delays = []
    for k in range(1, bits.size):
        step = int(bits[k] - bits[k - 1])
        if step:
            after = crossings[step][crossings[step] > boundaries[k]]
            if after.size:
                delays.append(after[0] - boundaries[k])
    if len(delays) < 4:
        raise MeasureError(f"only {len(delays)} transitions crossed {level:.3g} V")
    return float(np.mean(delays))


def setup_margins(t, data, enable, level, period):
    """Least time from a data crossing to the closing of a latch enable.

    Each falling edge of enable shuts the latch; the last crossing of data
    within one period before it is the bit that the latch takes. Closings
    with no data crossing in that period prove nothing and are skipped.
    """
    closes = edges(t, enable, level, -1)
    moves = np.sort(np.concatenate([edges(t, data, level, 1), edges(t, data, level, -1)]))
    margins = []
    for close in closes:
        before = moves[(moves < close) & (moves > close - period)]
        if before.size:
            margins.append(close - before[-1])
    if not margins:
        raise MeasureError("no data crossing precedes a latch closing")
    return float(min(margins))


# ----------------------------------------------------------------------------
# Stand-in sources and loads
# ----------------------------------------------------------------------------

def edge_shapes(t, v, boundaries, bits, before, after, points=64):
    """Mean rising and falling waveform around the bit boundaries.

    bits[k] starts at boundaries[k]; a transition at k is taken from
    boundaries[k] - before to boundaries[k] + after. Returns the offsets and
    the rising and falling shapes sampled at them.
    """
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size != bits.size:
        raise MeasureError("one boundary per bit is needed")
    offsets = np.linspace(-before, after, points)
    shapes = {1: [], -1: []}
    for k in range(1, bits.size):
        step = bits[k] - bits[k - 1]
        if step:
            times = boundaries[k] + offsets
            if times[0] < t[0] or times[-1] > t[-1]:
                raise MeasureError("an edge lies outside the waveform")
            shapes[step].append(np.interp(times, t, v))
    if len(shapes[1]) < 2 or len(shapes[-1]) < 2:
        raise MeasureError("too few rising or falling edges for a shape")
    return offsets, np.mean(shapes[1], axis=0), np.mean(shapes[-1], axis=0)


def replay_points(bits, boundaries, rise, fall, start=0.0):
    """PWL points that repeat the measured edges on another bit pattern.

    rise and fall are (offsets, values) about the boundary of the bit that
    the edge starts. Between edges the level holds at the end of the last
    edge; where two edges would overlap, the earlier is cut short.
    """
    bits = _bits(bits, "bits")
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size != bits.size:
        raise MeasureError("one boundary per bit is needed")
    shapes = {1: tuple(map(np.asarray, rise)), -1: tuple(map(np.asarray, fall))}
    level = {1: float(shapes[1][1][-1]), 0: float(shapes[-1][1][-1])}
    points = [(start, level[int(bits[0])])]
    for k in range(1, bits.size):
        step = int(bits[k] - bits[k - 1])
        if not step:
            continue
        offsets, values = shapes[step]
        times = boundaries[k] + offsets
        keep = times > points[-1][0]
        if not np.any(keep):
            raise MeasureError("edges overlap completely")
        points.append((float(times[keep][0]) - 1e-13, points[-1][1]))
        points += [(float(x), float(y)) for x, y in zip(times[keep], values[keep])]
    return points


def simplify(x, y, tolerance, spacing):
    """Fewest points of a curve that keep it within tolerance.

    Every PWL corner is a breakpoint at which ngspice cuts its step to a
    tenth of the gap to the next corner, so a replayed edge is kept to the
    corners that matter (Douglas-Peucker), no two closer than spacing.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or not np.all(np.isfinite(y)):
        raise MeasureError("a curve needs at least two finite points")
    keep = {0, x.size - 1}
    stack = [(0, x.size - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(x[inner], [x[first], x[last]], [y[first], y[last]])
        worst = int(inner[np.argmax(np.abs(y[inner] - line))])
        if abs(y[worst] - np.interp(x[worst], [x[first], x[last]], [y[first], y[last]])) \
                > tolerance and min(x[worst] - x[first], x[last] - x[worst]) >= spacing:
            keep.add(worst)
            stack += [(first, worst), (worst, last)]
    return np.array(sorted(keep))


def charge_per_edge(t, amps, edges_at, window):
    """Mean charge drawn from a source over a window after each edge.

    ngspice gives the current flowing into the source's positive node, so
    the charge delivered is minus its integral.
    """
    t, amps = _waveform(t, amps)
    charges = []
    for edge in edges_at:
        inside = (t >= edge) & (t <= edge + window)
        if np.count_nonzero(inside) < 2:
            raise MeasureError("an edge window holds no samples")
        charges.append(-np.trapezoid(amps[inside], t[inside]))
    if not charges:
        raise MeasureError("no edges to integrate")
    return float(np.mean(charges))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

PSP_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def subcircuits(text):
    """Ports and device lines of every subcircuit in a netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = words[1].lower()
            cells[current] = {"ports": [p.upper() for p in ports], "lines": []}
        elif head == ".ends":
            current = None
        elif current:
            cells[current]["lines"].append(words)
    return cells


def instance_model(words):
    names = [w for w in words[1:] if "=" not in w]
    return names[-1].lower() if names else ""


def count_devices(top_lines, cells, models=PSP_MODELS):
    """PSP devices in a deck body, through every level of subcircuit."""
    memo = {}

    def inside(name):
        if name not in memo:
            memo[name] = sum(count_line(words) for words in cells[name]["lines"])
        return memo[name]

    def count_line(words):
        if not words or words[0][0].lower() != "x":
            return 0
        model = instance_model(words)
        multiplier = 1
        for word in words:
            match = re.fullmatch(r"m=(\d+)", word.lower())
            if match:
                multiplier = int(match.group(1))
        if model in models:
            return 1
        if model in cells:
            return multiplier * inside(model)
        return 0

    return sum(count_line(line.split()) for line in top_lines)


def instance(name, cell, cells, nets):
    """An instance line with its nets given by port name."""
    if cell not in cells:
        raise MeasureError(f"cell {cell} is not in the netlist")
    ports = cells[cell]["ports"]
    upper = {key.upper(): value for key, value in nets.items()}
    missing = [port for port in ports if port not in upper]
    extra = [key for key in upper if key not in ports]
    if missing or extra:
        raise MeasureError(f"{cell}: ports {missing} unconnected, {extra} unknown")
    return f"{name} " + " ".join(upper[port] for port in ports) + f" {cell}"
