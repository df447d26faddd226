"""S-parameters, noise figure and stability of the rf bench."""

import math
import sys
from pathlib import Path

import numpy as np
import skrf

from rfmeas.wrdata import ReductionError, command, need, read_table

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0

MEASURE_HZ = 2.4e9
BAND_HZ = (0.1e9, 10e9)
WIDE_HZ = (1e6, 30e9)
LOW_BAND_HZ = (0.1e9, 1e9)
GAIN_TOLERANCE = 0.01

PORT_FILES = {1: "rf_port1.txt", 2: "rf_port2.txt"}
NOISE_FILE = "rf_noise.txt"
TOUCHSTONE = "daubeta"
FIGURES = ("s21_db", "s11_db", "s22_db", "s12_db", "nf_db", "mu_min", "mu_min_ghz", "mu_wide_min", "mu_wide_ghz",
           "low_band_db", "low_band_ghz")

EMF = {1: "v(emf1)", 2: "v(emf2)"}
TERMINAL = {1: "v(rfin)", 2: "v(rfout)"}


def read_port(path, port):
    """Frequency, the driven EMF, and the voltages at port 1 and port 2 of the AC run that drove the given port."""
    columns = read_table(path, "frequency")
    other = 3 - port
    frequency, driven, idle, first, second = need(columns, ["frequency", EMF[port], EMF[other], TERMINAL[1], TERMINAL[2]], path)

    # Check which port was driven
    if np.any(np.abs(driven) == 0) or np.any(np.abs(idle) > 1e-9 * np.abs(driven)):
        if np.all(np.abs(driven) == 0) and np.all(np.abs(idle) > 0):
            raise ReductionError(f"{path} shows port {other} driven where port {port} should be: the port files are swapped")
        raise ReductionError(f"{path} does not show port {port} alone driven")
    return frequency.real, driven, first, second


def check_band(frequency, path, band=WIDE_HZ):
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ReductionError(f"{path} runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, short of {low:.4g} to {high:.4g} Hz")


def s_matrix(port1, port2):
    """S-parameters from the two EMF-driven runs, each (frequency, EMF, port 1 voltage, port 2 voltage)."""
    frequency, emf1, v11, v21 = port1
    other, emf2, v12, v22 = port2
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-9, atol=0):
        raise ReductionError("the two AC runs were made at different frequencies")
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0] = 2 * v11 / emf1 - 1
    s[:, 1, 0] = 2 * v21 / emf1
    s[:, 0, 1] = 2 * v12 / emf2
    s[:, 1, 1] = 2 * v22 / emf2 - 1
    return s


def two_port(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=TOUCHSTONE)


def mu(s):
    """Edwards-Sinsky stability factor, the distance from the centre of the Smith chart to the nearest unstable load."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def within(frequency, band):
    low, high = band
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if not np.any(inside):
        raise ReductionError(f"no frequency between {low:.4g} and {high:.4g} Hz")
    return inside


def mu_min(frequency, s, band=BAND_HZ):
    """Least mu inside the band and the frequency where it falls."""
    inside = within(frequency, band)
    values = mu(s[inside])
    least = int(np.argmin(values))
    return float(values[least]), float(frequency[inside][least])


def s21_peak(frequency, s, band=LOW_BAND_HZ):
    """Highest |S21| inside the band and the frequency where it falls."""
    inside = within(frequency, band)
    values = np.abs(s[inside, 1, 0])
    highest = int(np.argmax(values))
    return float(values[highest]), float(frequency[inside][highest])


def at(frequency, values, hertz, what):
    """Values interpolated at one frequency, which the run must reach."""
    if not frequency[0] * (1 - 1e-9) <= hertz <= frequency[-1] * (1 + 1e-9):
        raise ReductionError(f"{what} runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz and misses {hertz:.4g} Hz")
    if np.iscomplexobj(values):
        return complex(np.interp(hertz, frequency, values.real), np.interp(hertz, frequency, values.imag))
    return float(np.interp(hertz, frequency, values))


def noise_factor(input_density, resistance=Z0):
    """Noise factor from the density referred to the source EMF, in V/sqrt(Hz).

    The source resistor is noiseless in the bench, so its noise at T0 is added here.
    """
    return 1 + input_density**2 / (4 * BOLTZMANN * T0 * resistance)


def read_noise(path, hertz=MEASURE_HZ):
    """Output and input-referred noise densities at one frequency."""
    columns = read_table(path, "frequency")
    frequency, output, referred = need(columns, ["frequency", "onoise_spectrum", "inoise_spectrum"], path)
    output, referred = at(frequency, output, hertz, path), at(frequency, referred, hertz, path)
    if output <= 0 or referred <= 0:
        raise ReductionError(f"{path}: the noise at {hertz:.4g} Hz is not positive")
    return output, referred


def check_gain(noise_gain, s21):
    """The voltage gain behind inoise must be the AC run's, |S21|/2 from the port-1 EMF."""
    expected = abs(s21) / 2
    if abs(noise_gain / expected - 1) > GAIN_TOLERANCE:
        raise ReductionError(f"the noise run's gain {noise_gain:.5g} differs from |S21|/2 = {expected:.5g} by more than {GAIN_TOLERANCE:.0%}")


def db(value):
    # An exact match (as from ideal resistors) reads -300 dB, to keep the figure a number.
    return 20 * math.log10(max(abs(value), 1e-15))


def reduce(folder):
    """Figures of a run folder. Writes the Touchstone file of the run beside its data."""
    folder = Path(folder)
    port1 = read_port(folder / PORT_FILES[1], 1)
    port2 = read_port(folder / PORT_FILES[2], 2)
    check_band(port1[0], folder / PORT_FILES[1])
    network = two_port(port1[0], s_matrix(port1, port2))
    network.write_touchstone(filename=TOUCHSTONE, dir=str(folder))

    s = {name: at(network.f, network.s[:, row, column], MEASURE_HZ, folder / PORT_FILES[1])
         for name, (row, column) in {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}.items()}
    output, referred = read_noise(folder / NOISE_FILE)
    check_gain(output / referred, s["s21"])

    figures = {f"{name}_db": db(value) for name, value in s.items()}
    figures["nf_db"] = 10 * math.log10(noise_factor(referred))
    figures["mu_min"], hertz = mu_min(network.f, network.s)
    figures["mu_min_ghz"] = hertz / 1e9
    figures["mu_wide_min"], hertz = mu_min(network.f, network.s, WIDE_HZ)
    figures["mu_wide_ghz"] = hertz / 1e9

    # Gain below the band, relative to the gain at 2.4 GHz
    peak, hertz = s21_peak(network.f, network.s)
    figures["low_band_db"] = db(peak) - figures["s21_db"]
    figures["low_band_ghz"] = hertz / 1e9
    return figures


def main(argv=None):
    def ordered(folder, arguments):
        figures = reduce(folder)
        return {name: figures[name] for name in FIGURES}

    return command("rf", ordered, argv)


if __name__ == "__main__":
    sys.exit(main())
