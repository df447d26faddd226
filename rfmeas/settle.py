"""Settling time of the core supply current."""

import sys
from pathlib import Path

import numpy as np

from rfmeas.wrdata import ReductionError, command, read_table

FLOOR_A = 0.3e-3
BAND = 0.05
FINAL_DELAY_S = 60e-6

# Trace file and figure of each event
EVENTS = {
    "pd_fall": ("wakeup.txt", "wakeup_us"),
    "ramp_start": ("startup.txt", "startup_us"),
}
COLUMNS = ("time", "core_current", "buffer_current", "v(pd)", "v(vdd)")


class NotStarted(ReductionError):
    """The core current never reached the floor, so the macro did not start in the window."""


def read_trace(path):
    """Columns of the transient trace, which must be exactly those that the bench writes."""
    columns = read_table(path, "time")
    if tuple(columns) != COLUMNS:
        raise ReductionError(f"{path} has the columns {' '.join(columns)}, not {' '.join(COLUMNS)}")
    return columns


def first_crossing(time, values, level, rising):
    """Time of the first crossing of level in the given direction, linearly interpolated, or None."""
    offset = values - level if rising else level - values
    hits = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    return time[k] + (time[k + 1] - time[k]) * -offset[k] / (offset[k + 1] - offset[k])


def pd_fall(trace):
    time, pd, supply = trace["time"], trace["v(pd)"], trace["v(vdd)"]
    half = supply / 2
    if pd[0] <= half[0]:
        raise ReductionError("PD starts low, so the trace holds no release from power-down")
    fall = first_crossing(time, pd, half, rising=False)
    if fall is None:
        raise ReductionError("PD never falls through VDD/2")
    return fall


def ramp_start(trace):
    """Start of the supply ramp, extrapolated back from its 10% and 90% points."""
    time, pd, supply = trace["time"], trace["v(pd)"], trace["v(vdd)"]
    final = supply[-1]
    if final <= 0 or supply[0] > 0.1 * final:
        raise ReductionError(f"the supply runs from {supply[0]:.4g} V to {final:.4g} V, which is no ramp from 0")
    low = first_crossing(time, supply, 0.1 * final, rising=True)
    high = first_crossing(time, supply, 0.9 * final, rising=True)
    if low is None or high is None:
        raise ReductionError("the supply ramp is not found")
    if np.any(pd > 0.5 * final):
        raise ReductionError("PD is not held low during the supply ramp")
    return low - (high - low) / 8


def settling_time(time, current, event):
    """Time from the event until the current stays within BAND of its value FINAL_DELAY_S after the event."""
    end = event + FINAL_DELAY_S
    if time[-1] < end:
        raise ReductionError(f"the trace ends at {time[-1] * 1e6:.4g} us, before the final value at {end * 1e6:.4g} us")
    final = float(np.interp(end, time, current))
    if final < FLOOR_A:
        raise NotStarted(f"the final core current is {final * 1e3:.4g} mA, below the {FLOOR_A * 1e3:.4g} mA floor, so the macro did not start")

    # Check the window from the event to the final value
    inside = (time > event) & (time < end)
    window_time = np.concatenate(([event], time[inside], [end]))
    window_current = np.concatenate(([np.interp(event, time, current)], current[inside], [final]))
    excess = np.abs(window_current - final) - BAND * final
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return 0.0

    # Interpolate the last exit from the band
    k = outside[-1]
    leave = window_time[k] + (window_time[k + 1] - window_time[k]) * excess[k] / (excess[k] - excess[k + 1])
    return leave - event


def peak_currents(time, core, buffer, event):
    """Peak VDD, VDDO and total supply current from the event until the final value, and the final total, in mA."""
    end = event + FINAL_DELAY_S
    inside = (time >= event) & (time <= end)
    if not np.any(inside):
        raise ReductionError(f"the trace holds no point between {event * 1e6:.4g} and {end * 1e6:.4g} us")
    total = core + buffer
    return {
        "vdd_peak_ma": float(np.max(core[inside])) * 1e3,
        "vddo_peak_ma": float(np.max(buffer[inside])) * 1e3,
        "total_peak_ma": float(np.max(total[inside])) * 1e3,
        "total_final_ma": float(np.interp(end, time, total)) * 1e3,
    }


def reduce(folder, event):
    file_name, figure = EVENTS[event]
    trace = read_trace(Path(folder) / file_name)
    start = pd_fall(trace) if event == "pd_fall" else ramp_start(trace)
    try:
        figures = {figure: settling_time(trace["time"], trace["core_current"], start) * 1e6}
    except NotStarted as error:
        # Report the whole window, a lower bound that fails the row, because a missing figure would hide a dead macro as a crash
        print(f"settle: {error}; {figure} is given as the whole {FINAL_DELAY_S * 1e6:.4g} us window", file=sys.stderr)
        figures = {figure: FINAL_DELAY_S * 1e6}
    figures.update(peak_currents(trace["time"], trace["core_current"], trace["buffer_current"], start))
    return figures


def main(argv=None):
    def options(parser):
        parser.add_argument("--event", required=True, choices=sorted(EVENTS), help="PD release (wakeup bench) or supply ramp (startup bench)")

    return command("settle", lambda folder, arguments: reduce(folder, arguments.event), argv, options)


if __name__ == "__main__":
    sys.exit(main())
