# ============================================================================
# stimulus.py              Bench sources with real edges
# ============================================================================

UI = 781.25e-12
PHASE_PERIOD = 4 * UI
EDGE = 50e-12
SOURCE_OHMS = 100
POWER_UP = 200e-12


def ramp(level):
    """PWL that powers up from 0 V, so that the operating point is all zeros."""
    return f"pwl(0 0 {POWER_UP:.3e} {level:.4g})"


def phase_sources(vdd, start, nodes=("ck0", "ck90", "ck180", "ck270")):
    """Quarter-rate phases at 320 MHz through the source resistance.

    CK0 rises at start; each later phase lags by one UI.
    """
    lines = []
    for index, node in enumerate(nodes):
        delay = start + index * UI - EDGE / 2
        high = 2 * UI - EDGE
        lines.append(f"v{node}_src {node}_src 0 pulse(0 {vdd:.4g} {delay:.6e} {EDGE:.3e} "
                     f"{EDGE:.3e} {high:.6e} {PHASE_PERIOD:.6e})")
        lines.append(f"r{node}_src {node}_src {node} {SOURCE_OHMS}")
    return lines


def bit_source(name, node, bits, vdd, first_edge, period):
    """A PWL source through the source resistance, one bit per period.

    bits[k] is driven from first_edge + k*period (mid-edge) onwards.
    """
    points = [(0.0, 0.0), (POWER_UP, vdd * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            middle = first_edge + k * period
            points.append((middle - EDGE / 2, vdd * bits[k - 1]))
            points.append((middle + EDGE / 2, vdd * bits[k]))
    pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({pairs})",
            f"r{name} {name}_src {node} {SOURCE_OHMS}"]


def level_source(name, node, level):
    """A static control level, as from a register, through the source resistance."""
    return [f"v{name} {name}_src 0 {ramp(level)}",
            f"r{name} {name}_src {node} {SOURCE_OHMS}"]
