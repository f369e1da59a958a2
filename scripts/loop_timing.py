"""Decisions and switch-gate timing of a modulator_dc run"""

import numpy as np

from bitstream import BitstreamError, falling_edges
from ones_density import COUNTED_DECISIONS, SETTLING_DECISIONS

STROBE_NODE = "xmod.ph1b"
STATE_NODES = ("xmod.x2p", "xmod.x2n")
DECIDED_STATE_V = 1e-3

# Switch gates on in ph1 and in ph2. A pair of reference selects counts as one
# gate, since only the selected one of them moves in a clock.
PHASE1_GATES = (
    ("xmod.xint1.xin_p_gate",),
    ("xmod.xint1.xin_n_gate",),
    ("xmod.xint1.xug_p_gate",),
    ("xmod.xint1.xug_n_gate",),
    ("xmod.ph1e",),
    ("xmod.ph1",),
    ("xmod.xint2.selp", "xmod.xint2.seln"),
)
PHASE2_GATES = (
    ("xmod.ph2",),
    ("xmod.xint2.ph2l",),
    ("xmod.xint1.selp", "xmod.xint1.seln"),
    ("xmod.xint2.xug_p.gate",),
    ("xmod.xint2.xug_n.gate",),
)

# A phase change and its gate edges all fall inside this window after the clock edge
WINDOW_BEFORE_S = 2e-9
WINDOW_AFTER_S = 60e-9


class TimingError(Exception):
    pass


def timing_nodes():
    nodes = ["clk", STROBE_NODE, *STATE_NODES]
    for group in PHASE1_GATES + PHASE2_GATES:
        nodes.extend(group)
    return nodes


def crossings(time, voltage, level, rising):
    """Interpolated times where the voltage crosses the level in one direction."""
    above = voltage >= level
    if rising:
        steps = np.flatnonzero(~above[:-1] & above[1:])
    else:
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - voltage[steps]) / (voltage[steps + 1] - voltage[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def clock_edges(raw, vdd):
    """Falling and rising edges of clk; a falling edge starts each decision."""
    time = raw.time
    clock = raw.column("clk")
    try:
        falls = falling_edges(time, clock, vdd)
        rises = falling_edges(time, vdd - clock, vdd)
    except BitstreamError as error:
        raise TimingError(str(error)) from None
    needed = SETTLING_DECISIONS + COUNTED_DECISIONS + 1
    if len(falls) < needed:
        raise TimingError(f"found {len(falls)} falling clock edges in the raw file, need {needed}")
    return falls, rises


def decision_errors(raw, vdd, bits, falls):
    """Counted decisions against the sign of X2 at their strobe."""
    time = raw.time
    strobes = crossings(time, raw.column(STROBE_NODE), vdd / 2, rising=True)
    state = raw.column(STATE_NODES[0]) - raw.column(STATE_NODES[1])

    wrong = []
    small = 0
    nearest = np.inf
    for number, bit in enumerate(bits):
        edge = falls[SETTLING_DECISIONS + number]
        following = strobes[(strobes > edge) & (strobes < edge + WINDOW_AFTER_S)]
        if len(following) == 0:
            raise TimingError(f"no strobe on {STROBE_NODE} within {WINDOW_AFTER_S * 1e9:.0f} ns "
                              f"of clock edge {SETTLING_DECISIONS + number}")
        strobe = following[0]
        value = float(np.interp(strobe, time, state))
        nearest = min(nearest, abs(value))
        if abs(value) <= DECIDED_STATE_V:
            small += 1
            continue
        if bool(bit) != (value > 0):
            wrong.append((SETTLING_DECISIONS + number, strobe, value))
    return wrong, small, nearest


def group_edges(raw, vdd, group, rising, start, stop, known=None):
    """Edge of each gate of a group inside a window: the first rise or the last fall.

    known keeps each node's crossings of the whole run, so that a caller that
    scans many windows finds them once.
    """
    known = {} if known is None else known
    edges = []
    for alternatives in group:
        found = []
        for node in alternatives:
            if (node, rising) not in known:
                known[node, rising] = crossings(raw.time, raw.column(node), vdd / 2, rising)
            times = known[node, rising]
            found.extend(times[(times > start) & (times < stop)])
        if not found:
            if len(alternatives) > 1:
                continue
            raise TimingError(f"{alternatives[0]} does not {'rise' if rising else 'fall'} through "
                              f"{vdd / 2:.2f} V between {start * 1e6:.4f} and {stop * 1e6:.4f} us")
        edges.append((min(found) if rising else max(found), alternatives[0]))
    if not edges:
        raise TimingError(f"no gate of {group[0][0]} and its group moves between {start * 1e6:.4f} "
                          f"and {stop * 1e6:.4f} us")
    return edges


def gate_gaps(raw, vdd, falls, rises):
    """Smallest gap from the last gate of one phase off to the first gate of the other on."""
    first = falls[SETTLING_DECISIONS]
    last = falls[SETTLING_DECISIONS + COUNTED_DECISIONS]
    results = {}
    known = {}
    for name, edges, off_group, on_group in (("ph1_to_ph2", falls, PHASE1_GATES, PHASE2_GATES),
                                             ("ph2_to_ph1", rises, PHASE2_GATES, PHASE1_GATES)):
        smallest = (np.inf, None, None, None)
        for edge in edges[(edges >= first) & (edges < last)]:
            start, stop = edge - WINDOW_BEFORE_S, edge + WINDOW_AFTER_S
            off = max(group_edges(raw, vdd, off_group, False, start, stop, known))
            on = min(group_edges(raw, vdd, on_group, True, start, stop, known))
            gap = on[0] - off[0]
            if gap < smallest[0]:
                smallest = (gap, edge, off[1], on[1])
        if smallest[1] is None:
            raise TimingError("no counted clock edge found for the gate gaps")
        results[name] = smallest
    return results
