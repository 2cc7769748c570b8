"""Clock and ramp sources written as B sources, which place no breakpoints."""


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def clock(name, node, high, delay_ps, edge_ps, low_ps, period_ps):
    """The same wave as pulse(HIGH 0 DELAY EDGE EDGE LOW PERIOD): high until DELAY_PS, then falling first.

    HIGH is the text of a level, such as {vdd}. Times are in ps, and LOW_PS is the time at 0
    between the two edges.
    """
    if edge_ps <= 0 or low_ps < 0 or 2 * edge_ps + low_ps > period_ps:
        raise ValueError(f"two {edge_ps} ps edges and {low_ps} ps low do not fit into a period of {period_ps} ps")
    delay, edge, period = (f"{number(value)}p" for value in (delay_ps, edge_ps, period_ps))
    rise = f"{number(edge_ps + low_ps)}p"
    phase = f"(time - {delay} - {period}*floor((time - {delay})/{period}))"
    return (f"B{name} {node} 0 V = time < {delay} ? {high} : ({phase} < {edge} ? {high}*(1 - {phase}/{edge}) : "
            f"({phase} < {rise} ? 0 : ({phase} < {rise} + {edge} ? {high}*({phase} - {rise})/{edge} : {high})))")


def ramps(name, node, points):
    """The same wave as pwl(POINTS), POINTS being (time in ps, level text) pairs, and held at the last level."""
    if not points:
        raise ValueError("a ramp source needs at least one point")
    times = [moment for moment, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] < 0:
        raise ValueError("the points of a ramp source must rise in time from 0 on")
    if len(points) == 1:
        return f"B{name} {node} 0 V = {points[0][1]}"
    # pwl() of a B source goes on along its last segment, so a flat point closes it
    closed = list(points) + [(times[-1] + 1e6, points[-1][1])]
    pairs = ", ".join(f"{number(moment)}p, {level}" for moment, level in closed)
    return f"B{name} {node} 0 V = pwl(time, {pairs})"
