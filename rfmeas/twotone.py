"""Intermodulation and compression of the twotone bench."""

import math
import sys
from pathlib import Path

import numpy as np

from rfmeas.wrdata import ReductionError, command, need, read_table

Z0 = 50.0
PLAN = "twotone_plan.txt"
EMF = "v(emf1)"
OUTPUT = "v(rfout)"
PLAN_KEYS = ("tone_low_hz", "tone_high_hz", "window_start_s", "window_s", "step_s")
RECORD_KINDS = ("twotone", "compression")

# Two input tones must agree within 0.05 dB, and a tone that is absent must lie 60 dB below them
TONE_MATCH = 10 ** (0.05 / 20)
ABSENT = 1e-3
WHOLE = 1e-6
COMPRESSION_DB = 1.0

# Two-tone records count as small-signal while their gain lies within this of the weakest one's
SMALL_SIGNAL_DB = 0.5


def read_plan(folder):
    """Tones, window and records that the deck wrote into its plan."""
    path = Path(folder) / PLAN
    if not path.is_file():
        raise ReductionError(f"{path} is missing")
    plan, records = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in PLAN_KEYS and len(words) == 2:
                plan[words[0]] = float(words[1])
            elif words[0] in RECORD_KINDS and len(words) == 3:
                records.append((words[0], Path(folder) / words[1], float(words[2])))
            else:
                raise ValueError
        except ValueError:
            raise ReductionError(f"{path}, line {number}: not a plan line: {line}") from None
    if absent := [key for key in PLAN_KEYS if key not in plan]:
        raise ReductionError(f"{path} lacks {', '.join(absent)}")
    plan["records"] = records
    return plan


def check_plan(plan):
    """The tones must be in order and every tone and third-order product whole in the window."""
    low, high, window, step = plan["tone_low_hz"], plan["tone_high_hz"], plan["window_s"], plan["step_s"]
    if not 0 < low < high:
        raise ReductionError(f"the lower tone {low:.6g} Hz is not below the upper tone {high:.6g} Hz: the tones are swapped")
    if not 0 < step < window:
        raise ReductionError(f"a step of {step:.4g} s does not fit a window of {window:.4g} s")
    for name, hertz in products(low, high).items():
        periods = hertz * window
        if abs(periods - round(periods)) > WHOLE * max(periods, 1):
            raise ReductionError(f"the {window:.6g} s window holds {periods:.6f} periods of the {name} at {hertz:.6g} Hz, not a whole number")
    samples = window / step
    if abs(samples - round(samples)) > WHOLE * samples:
        raise ReductionError(f"the {window:.6g} s window is not a whole number of {step:.4g} s steps")
    if 2 * (2 * high - low) >= 1 / step:
        raise ReductionError(f"a step of {step:.4g} s cannot resolve the product at {2 * high - low:.6g} Hz")


def products(low, high):
    return {"lower tone": low, "upper tone": high, "lower product": 2 * low - high, "upper product": 2 * high - low}


def spectrum(time, values, plan, path):
    """Phasor amplitudes of one record over the window, by bin of 1/window."""
    start, window, step = plan["window_start_s"], plan["window_s"], plan["step_s"]
    if time[0] > start * (1 + 1e-9) or time[-1] < (start + window) * (1 - 1e-9):
        raise ReductionError(f"{path} runs from {time[0]:.6g} to {time[-1]:.6g} s and misses the window from {start:.6g} to {start + window:.6g} s")

    # Resample on the window's own grid and transform
    count = int(round(window / step))
    grid = start + step * np.arange(count)
    return 2 * np.fft.rfft(np.interp(grid, time, values)) / count


def amplitude(phasors, hertz, plan):
    return abs(phasors[int(round(hertz * plan["window_s"]))])


def available_dbm(emf):
    """Available power of a 50 ohm source of this EMF amplitude."""
    return 10 * math.log10(emf**2 / (8 * Z0) / 1e-3)


def load_dbm(volts):
    """Power of this amplitude across the 50 ohm load."""
    return 10 * math.log10(max(volts, 1e-30) ** 2 / (2 * Z0) / 1e-3)


def read_record(path, plan):
    columns = read_table(path, "time")
    time, emf, output = need(columns, ["time", EMF, OUTPUT], path)
    return spectrum(time, emf, plan, path), spectrum(time, output, plan, path)


def check_input(phasors, tones, absent, plan, path):
    """The input must carry its tones, and the declared tones must be its strongest bins."""
    levels = [amplitude(phasors, hertz, plan) for hertz in tones]
    strongest = sorted(np.argsort(np.abs(phasors))[-len(tones):])
    expected = sorted(int(round(hertz * plan["window_s"])) for hertz in tones)
    if strongest != expected or min(levels) <= 0:
        found = ", ".join(f"{index / plan['window_s']:.6g}" for index in strongest)
        raise ReductionError(f"{path}: the input's strongest bins are at {found} Hz, not at the planned tones")
    if max(levels) > TONE_MATCH * min(levels):
        raise ReductionError(f"{path}: the input tones differ by {20 * math.log10(max(levels) / min(levels)):.3f} dB")
    for hertz in absent:
        if amplitude(phasors, hertz, plan) > ABSENT * min(levels):
            raise ReductionError(f"{path}: the input carries a tone at {hertz:.6g} Hz that the plan leaves out")
    return min(levels)


def intermodulation(path, plan):
    """Input power per tone, output power per tone and of the third-order products, in dBm."""
    low, high = plan["tone_low_hz"], plan["tone_high_hz"]
    emf, output = read_record(path, plan)
    level = check_input(emf, [low, high], [], plan, path)
    fundamental = [load_dbm(amplitude(output, hertz, plan)) for hertz in (low, high)]
    third = [load_dbm(amplitude(output, hertz, plan)) for hertz in (2 * low - high, 2 * high - low)]
    return available_dbm(level), float(np.mean(fundamental)), float(np.mean(third))


def gain_point(path, plan):
    """Input power and gain in dB of one single-tone record."""
    low, high = plan["tone_low_hz"], plan["tone_high_hz"]
    emf, output = read_record(path, plan)
    level = check_input(emf, [low], [high], plan, path)
    power = available_dbm(level)
    return power, load_dbm(amplitude(output, low, plan)) - power


def compression_point(points, drop_db=COMPRESSION_DB):
    """Input power at which the gain falls drop_db below that of the weakest input, by linear interpolation."""
    points = sorted(points)
    if len(points) < 2:
        raise ReductionError("the compression sweep needs at least two input powers")
    reference = points[0][1]
    for (power, gain), (next_power, next_gain) in zip(points, points[1:]):
        if next_gain <= reference - drop_db < gain:
            fraction = (gain - (reference - drop_db)) / (gain - next_gain)
            return power + fraction * (next_power - power), reference
    raise ReductionError(f"the gain never falls {drop_db} dB in the sweep to {points[-1][0]:.2f} dBm (least {min(g for _, g in points) - reference:+.3f} dB)")


def reduce(folder, arguments=None):
    plan = read_plan(folder)
    check_plan(plan)
    twotone = [path for kind, path, _ in plan["records"] if kind == "twotone"]
    sweep = [path for kind, path, _ in plan["records"] if kind == "compression"]
    if len(twotone) < 2:
        raise ReductionError(f"the plan lists {len(twotone)} two-tone records, and the IM3 slope needs two or more")

    # IIP3 of each two-tone record against the weakest one's gain, and the IM3 slope across them
    rows = sorted(intermodulation(path, plan) + (path,) for path in twotone)
    gain = rows[0][1] - rows[0][0]
    for power, fundamental, third, path in rows:
        print(f"{path.name}: {power:.2f} dBm a tone in, {fundamental:.2f} dBm a tone out, IM3 {third:.2f} dBm, "
              f"IIP3 {power + (power + gain - third) / 2:.2f} dBm", file=sys.stderr)
    rows = [row for row in rows if abs(row[1] - row[0] - gain) <= SMALL_SIGNAL_DB]
    if len(rows) < 2:
        raise ReductionError(f"only {len(rows)} two-tone records lie within {SMALL_SIGNAL_DB} dB of the small-signal gain")
    inputs = np.array([row[0] for row in rows])
    intercepts = np.array([power + (power + gain - third) / 2 for power, _, third, _ in rows])
    slope = np.polyfit(inputs, [row[2] for row in rows], 1)[0]

    figures = {"iip3_dbm": float(np.mean(intercepts)), "iip3_spread_db": float(np.ptp(intercepts)), "im3_slope": float(slope)}
    if sweep:
        p1db, gain = compression_point([gain_point(path, plan) for path in sweep])
        figures.update({"gain_db": gain, "p1db_dbm": p1db, "op1db_dbm": p1db + gain - COMPRESSION_DB})
    return figures


def main(argv=None):
    return command("twotone", reduce, argv)


if __name__ == "__main__":
    sys.exit(main())
