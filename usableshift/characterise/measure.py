import numpy as np

from usableshift.ngspice import SimulationError


class CharacteriseError(SimulationError):
    pass


def crossing(time, volts, level, rising, window, what):
    """The last time in the window at which the wave passes level in the given direction."""
    start, end = window
    over = (volts - level) if rising else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    times = time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])
    inside = times[(times >= start) & (times <= end)]
    if not inside.size:
        edge = "rise" if rising else "fall"
        raise CharacteriseError(f"{what}: no {edge} through {level:.4g} V between {start * 1e9:.5g} and {end * 1e9:.5g} ns")
    return float(inside[-1])


def delay(time, source, output, source_rail, output_rail, source_rising, output_rising, window, what):
    """Input 50% to output 50%, each of its own swing."""
    start = crossing(time, source, source_rail / 2, source_rising, window, f"{what} input")
    end = crossing(time, output, output_rail / 2, output_rising, window, f"{what} output")
    return end - start


def slew(time, volts, rail, rising, window, what):
    """20% to 80% of the rail, in either direction."""
    lower = crossing(time, volts, 0.2 * rail, rising, window, f"{what} 20%")
    upper = crossing(time, volts, 0.8 * rail, rising, window, f"{what} 80%")
    return abs(upper - lower)


def settled(time, volts, target, rail, at, what):
    """Fails where the wave is not within 10% of the rail of its target level at a time."""
    value = float(np.interp(at, time, volts))
    if abs(value - target) > 0.1 * rail:
        raise CharacteriseError(f"{what}: {value:.4g} V at {at * 1e9:.5g} ns, not within 10% of {target:.4g} V")
    return value


def integral(time, values, window):
    """Trapezoid integral over the window, with the ends interpolated."""
    start, end = window
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))


def slowest(delays):
    """For each table point, the index of the side state with the largest delay (the first of equals)."""
    stacked = np.array(delays, float)
    if stacked.ndim < 1 or not len(stacked):
        raise CharacteriseError("no side state to pick from")
    return np.argmax(stacked, axis=0)


def pick(tables, chosen):
    """The entries of the chosen side state at each table point."""
    stacked = np.array(tables, float)
    return np.take_along_axis(stacked, np.expand_dims(chosen, 0), 0)[0]
