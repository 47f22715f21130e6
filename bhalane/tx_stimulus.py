"""Bench sources for the TX serializer: ck8, the divider reset and the word-stage lines w0..w7.

Time zero is the first rising edge of the ck8 I source, PULSE(0 vdd 0 ...) with a 125 ps period
(or the rising mid-crossing of the sine source, CK8_EDGE / 2 later), which reaches the blocks
through two kit inverters, as does the reset. The reset
falls at RESET_RELEASE, so the dividers leave reset on the ck8 edge at FIRST_EDGE. Serial bit i
is carried by line w(i % 8) in its 500 ps slot i // 8 and leaves tx_mux2 at about
FIRST_BIT_TIME + i * UNIT_INTERVAL.
"""

CK8_PERIOD = 125e-12
UNIT_INTERVAL = CK8_PERIOD / 2
CK8_EDGE = 10e-12
RESET_RELEASE = 0.95e-9
FIRST_EDGE = 1.0e-9
WORD_PERIOD = 4 * CK8_PERIOD
GROUP = 8

# ck8 source edges from FIRST_EDGE until serial bit 0 is selected in tx_mux2
FIRST_BIT_EDGES = 7
# bench clock chain plus tx_mux2 clock-to-q at tt (tx_serializer_tb)
FIRST_BIT_DELAY = 27e-12
FIRST_BIT_TIME = FIRST_EDGE + FIRST_BIT_EDGES * CK8_PERIOD + FIRST_BIT_DELAY

# The word stage's ck2 is the divider's ck2 retimed onto the ck8 Q fall 218.75 ps after the ck8 I
# edge that moved it, and reaches the stage's flops through its clock tree (100 to 190 ps).
# Its inputs change half a word period away from that capture.
RISE_LINES = (0, 1, 2, 3)
LINE_EDGE = 20e-12
WORD_CLOCK_DELAY = 245e-12
WORD_TREE_DELAY = 140e-12
CK2_DELAY = WORD_CLOCK_DELAY + WORD_TREE_DELAY
LINE_CHANGE_RISE = FIRST_EDGE + WORD_PERIOD / 2 + CK2_DELAY
LINE_CHANGE_FALL = LINE_CHANGE_RISE + WORD_PERIOD / 2

def _seconds(value):
    return f"{value * 1e12:.6g}p"


def _level(level, vdd):
    return "{" + vdd + "}" if level else "0"


def source_text(name, node, points, vdd="vdd", ground="0", breakpoints=True):
    """A PWL voltage source through (time, 0 or 1) points, 1 being the parameter vdd.

    With breakpoints=False it is a B source whose value is pwl() of time instead. ngspice
    takes no breakpoints from that, so the edges do not cut the time step. Its pwl() carries
    the last segment on past the last point, so a flat one is added a second later.
    """
    if breakpoints:
        pairs = " ".join(f"{_seconds(time)} {_level(level, vdd)}" for time, level in points)
        return f"V{name} {node} {ground} PWL({pairs})"
    points = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    pairs = ", ".join(f"{time:.6g}, {int(level)}" for time, level in points)
    return f"B{name} {node} {ground} V={{{vdd}}}*pwl(time, {pairs})"


def line_breakpoints(levels, first_change, edge=LINE_EDGE):
    """PWL pairs (time, level) for a line that moves to levels[j] at first_change + (j - 1) word periods."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = first_change + (index - 1) * WORD_PERIOD
        points.append((start, levels[index - 1]))
        points.append((start + edge, levels[index]))
    return points


def word_stage_sources(bits, vdd="vdd", ground="0", prefix="w", inverter="INVx2_ASAP7_75t_L",
                       breakpoints=True):
    """SPICE text of the PWL sources and kit inverters that drive w0..w7 with bits."""
    bits = [int(bit) for bit in bits]
    if not bits or len(bits) % GROUP:
        raise ValueError(f"need a multiple of {GROUP} bits, got {len(bits)}")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")

    lines = []
    for line in range(GROUP):
        group_bits = bits[line::GROUP]
        first_change = LINE_CHANGE_RISE if line in RISE_LINES else LINE_CHANGE_FALL
        # the kit inverter flips the source, so the source carries the complement
        levels = [1 - bit for bit in group_bits]
        points = line_breakpoints(levels, first_change)
        lines.append(source_text(f"{prefix}{line}", f"{prefix}{line}_source", points, vdd, ground,
                                 breakpoints))
        lines.append(f"X{prefix}{line} {ground} {vdd} {prefix}{line}_source {prefix}{line} {inverter}")
    return "\n".join(lines) + "\n"


def ck8_sources(node="ck8", phase=0.0, vdd="vdd", ground="0"):
    """Complementary ck8 PULSE sources, node_source rising at phase and node_b_source falling there."""
    width = _seconds(CK8_PERIOD / 2 - CK8_EDGE)
    edge, period, delay = _seconds(CK8_EDGE), _seconds(CK8_PERIOD), _seconds(phase)
    return (f"V{node} {node}_source {ground} PULSE(0 {{{vdd}}} {delay} {edge} {edge} {width} {period})\n"
            f"V{node}b {node}b_source {ground} PULSE({{{vdd}}} 0 {delay} {edge} {edge} {width} {period})\n")


def ck8_sine_sources(node="ck8", phase=0.0, vdd="vdd", ground="0"):
    """Complementary ck8 sine sources crossing mid-rail where the PULSE edges of ck8_sources do.

    A sine sets no breakpoints, and the kit inverter chain behind it squares the edges.
    """
    rise = phase + CK8_EDGE / 2
    degrees = (-360.0 * rise / CK8_PERIOD) % 360.0
    frequency = 1 / CK8_PERIOD
    return (f"V{node} {node}_source {ground} SIN({{{vdd}/2}} {{{vdd}/2}} {frequency:.6g} 0 0 "
            f"{degrees:.6g})\n"
            f"V{node}b {node}b_source {ground} SIN({{{vdd}/2}} {{-{vdd}/2}} {frequency:.6g} 0 0 "
            f"{degrees:.6g})\n")


def reset_source(node="rst_source", ground="0", vdd="vdd", breakpoints=True, release=RESET_RELEASE):
    """Reset source, high from t = 0 and falling at release."""
    points = [(0.0, 1), (release, 1), (release + CK8_EDGE, 0)]
    return source_text(node, node, points, vdd, ground, breakpoints) + "\n"


def bit_centres(count, first_bit_time=FIRST_BIT_TIME):
    """Times in the middle of serial bits 0..count-1 at tx_mux2 q."""
    return [first_bit_time + (index + 0.5) * UNIT_INTERVAL for index in range(count)]
