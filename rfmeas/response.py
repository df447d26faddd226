"""S21 against frequency from the rf bench's Touchstone files."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from rfmeas.rf import BAND_HZ, MEASURE_HZ, TOUCHSTONE, within
from rfmeas.wrdata import ReductionError

BANDS_HZ = (5e9, 5.5e9)

# Points either side of 2.4 GHz in the straight-line fit of the slope
SLOPE_POINTS = 2


class ResponseError(Exception):
    pass


def response(folder):
    """Peak from 0.1 to 10 GHz, S21 and its slope at 2.4 GHz, S21 in the 5 GHz band and S11 and S12 at 2.4 GHz of one run."""
    path = Path(folder) / f"{TOUCHSTONE}.s2p"
    if not path.is_file():
        raise ResponseError(f"{path} is missing")
    network = skrf.Network(str(path))
    hertz, s21, s11 = network.f, network.s_db[:, 1, 0], network.s_db[:, 0, 0]
    index = int(np.argmin(np.abs(hertz - MEASURE_HZ)))
    if abs(hertz[index] - MEASURE_HZ) > 1e-6 * MEASURE_HZ or index < SLOPE_POINTS or index + SLOPE_POINTS >= len(hertz):
        raise ResponseError(f"{path} has no point at 2.4 GHz with {SLOPE_POINTS} points either side")
    if hertz[-1] < BANDS_HZ[-1]:
        raise ResponseError(f"{path} ends below {BANDS_HZ[-1] / 1e9:g} GHz")
    near = slice(index - SLOPE_POINTS, index + SLOPE_POINTS + 1)
    # Take the peak inside 0.1 to 10 GHz, since the sweep reaches far below and above the band
    try:
        inside = within(hertz, BAND_HZ)
    except ReductionError as error:
        raise ResponseError(f"{path}: {error}") from None
    peak = int(np.argmax(np.where(inside, s21, -np.inf)))
    return {
        "peak_db": s21[peak],
        "peak_ghz": hertz[peak] / 1e9,
        "s21_db": s21[index],
        "slope_db_per_ghz": np.polyfit(hertz[near] / 1e9, s21[near], 1)[0],
        **{f"s21_{band / 1e9:g}ghz_db": np.interp(band, hertz, s21) for band in BANDS_HZ},
        "s11_db": s11[index],
        "s12_db": network.s_db[index, 0, 1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="run folders of the rf bench")
    arguments = parser.parse_args(argv)
    for folder in arguments.folders:
        figures = response(folder)
        print(f"{folder.name}: " + ", ".join(f"{name}={value:.4g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResponseError as error:
        print(f"response: {error}", file=sys.stderr)
        sys.exit(1)
