"""Figures of the whole-circuit benches, from their waveforms."""

import bisect

from .wave import MeasureError

DOUT_SETUP_NS = 0.3


def crossings(time, values, level, rising):
    """Times where the waveform crosses level in one direction, by linear interpolation."""
    found = []
    for n in range(1, len(time)):
        before, after = values[n - 1] - level, values[n] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[n - 1] + share * (time[n] - time[n - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    n = max(1, bisect.bisect_left(time, when))
    share = (when - time[n - 1]) / (time[n] - time[n - 1])
    return values[n - 1] + share * (values[n] - values[n - 1])


def clock_edges(wave, vdd):
    return crossings(wave["time"], wave["clk"], vdd / 2, rising=True)


def read_results(wave, requests, vdd, first_edge_ns, period_ns):
    """For each read: (request, DOUT as 0 or 1 shortly before the next rising edge, split at SE in volts).

    The split is signed by the expected data, so a split the wrong way is negative."""
    time, edges = wave["time"], clock_edges(wave, vdd)
    results = []
    for request in requests:
        if request.write:
            continue
        edge = first_edge_ns + request.cycle * period_ns
        start = _nearest(edges, edge * 1e-9, period_ns * 1e-9 / 4, f"rising clock edge of cycle {request.cycle}")
        end = _nearest(edges, (edge + period_ns) * 1e-9, period_ns * 1e-9 / 4, f"rising clock edge after cycle {request.cycle}")
        sense = [when for when in crossings(time, wave["se"], vdd / 2, rising=True) if start < when < end]
        if not sense:
            raise MeasureError(f"no sense enable in the read of cycle {request.cycle}")
        split = value_at(time, wave["blm"], sense[0]) - value_at(time, wave["blbm"], sense[0])
        level = value_at(time, wave["dout"], end - DOUT_SETUP_NS * 1e-9)
        results.append((request, int(level > vdd / 2), split if request.data else -split))
    if not results:
        raise MeasureError("the sequence has no read")
    return results


def checkerboard(wave, requests, vdd, first_edge_ns, period_ns):
    """errors (reads whose DOUT differs from the written bit), split_min_mv and split_max_mv."""
    results = read_results(wave, requests, vdd, first_edge_ns, period_ns)
    errors = sum(bit != request.data for request, bit, _ in results)
    splits = [split for _, _, split in results]
    return {"errors": errors, "split_min_mv": 1e3 * min(splits), "split_max_mv": 1e3 * max(splits)}


def calibration_cycles(wave, vdd):
    """Rising clock edges from reset release up to the one that raised READY."""
    time = wave["time"]
    release = crossings(time, wave["rst_n"], vdd / 2, rising=True)
    if not release:
        raise MeasureError("reset is never released")
    ready = [when for when in crossings(time, wave["ready"], vdd / 2, rising=True) if when > release[0]]
    if not ready:
        raise MeasureError("READY never rises after reset release")
    return sum(release[0] < edge < ready[0] for edge in clock_edges(wave, vdd))


def outputs_settled(wave, vdd, names):
    """Latest time after a rising clock edge, before the next, at which any named output crosses half the supply,
    in ns after that edge."""
    time, edges = wave["time"], clock_edges(wave, vdd)
    if not edges:
        raise MeasureError("the clock never rises")
    after_edge = [when - edges[bisect.bisect_left(edges, when) - 1]
                  for name in names for rising in (True, False)
                  for when in crossings(time, wave[name], vdd / 2, rising) if when > edges[0]]
    if not after_edge:
        raise MeasureError(f"none of {', '.join(names)} changes after a rising clock edge")
    return max(after_edge) * 1e9


def _nearest(times, target, tolerance, what):
    near = [when for when in times if abs(when - target) <= tolerance]
    if not near:
        raise MeasureError(f"no {what} near {target:.4g} s")
    return near[0]
