"""Model sweeps over R1 and temperature."""

import argparse
import copy
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import daubeta_model as dm
from model.bench import BenchError, run_deck
from rfmeas import signoff_sim
from rfmeas.wrdata import ReductionError, need, read_table

CORE = Path("ip/daubeta_core.spice")
PLOTS = Path("doc/plots")
OUT = Path("build/model/sweeps")

RATIO = 5
DRAIN_SOURCE = 0.3
SOURCES = [0.0, 0.05, 0.1, 0.15]
TEMPERATURES = [-40, -10, 27, 55, 85]
GATE_SWEEP = (0.2, 1.0, 0.005)
FIT_CURRENTS = (10e-6, 3e-3)
R1_SPAN = np.linspace(0.8, 1.2, 21)
TEMPERATURE_SPAN = np.linspace(-40, 85, 26)
MARKER_TEMPERATURES = [-40, 27, 85]



class SweepError(Exception):
    pass


def say(text):
    print(f"[sweeps] {text}", flush=True)


def element(text, name):
    """One element line of the core schematic, without its comment."""
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == name:
            return words
    raise SweepError(f"{CORE} holds no {name}")


def device_deck(header, text):
    """M1 alone with its body at VSS, its gate swept at each source voltage and temperature, and R1's string."""
    m1 = element(text, "xm1")
    model = m1[5]
    sizes = " ".join(m1[6:])
    resistors = [element(text, name) for name in ("xr1a", "xr1b", "xr1c", "xr1d")]
    string = []
    for number, words in enumerate(resistors):
        model_at = next(index for index, word in enumerate(words) if word.startswith("sky130"))
        ends = ["r1_top" if number == 0 else f"r1_{number}", "0" if number == len(resistors) - 1 else f"r1_{number + 1}"]
        body = ["0"] if model_at == 4 else []
        string.append(" ".join([words[0], *ends, *body, *words[model_at:]]))
    control = ["set wr_singlescale", "set wr_vecnames"]
    start, stop, step = GATE_SWEEP
    for temp in TEMPERATURES:
        control.append(f"option temp={temp}")
        for number, source in enumerate(SOURCES):
            control += [f"alter vs dc = {source!r}", f"dc vg {start} {stop} {step}", f"wrdata m1_{temp}_{number}.txt i(vd)"]
        control += ["op", f"print i(vr1)"]
    lines = "\n".join(control)
    return f"""M1 and R1 of daubeta alone, DC
.include "{header}"
.option num_threads=1

* M1 at its drawn size, VDS held at {DRAIN_SOURCE} V
vg g 0 dc 0.6
vs s 0 dc 0
vd d s dc {DRAIN_SOURCE}
xm1 d g s 0 {model} {sizes}

* R1's string at 0.1 V
vr1 r1_top 0 dc 0.1
{chr(10).join(string)}

.control
{lines}
.endc

.end
"""


def read_device(folder, log):
    """Drain currents by temperature: {temp: [(VG, VS, ID)]}, and R1 by temperature."""
    data = {}
    for temp in TEMPERATURES:
        rows = []
        for number, source in enumerate(SOURCES):
            path = folder / f"m1_{temp}_{number}.txt"
            try:
                gate, current = need(read_table(path, "v-sweep"), ["v-sweep", "i(vd)"], path)
            except ReductionError as error:
                raise SweepError(str(error)) from None
            rows += [(vg, source, -i) for vg, i in zip(gate, current)]
        data[temp] = np.array(rows)
    currents = [float(value) for value in re.findall(r"(?m)^i\(vr1\) = (\S+)$", log)]
    if len(currents) != len(TEMPERATURES):
        raise SweepError(f"the device run printed {len(currents)} R1 currents, not {len(TEMPERATURES)}")
    r1 = {temp: 0.1 / -current for temp, current in zip(TEMPERATURES, currents)}
    return data, r1


def fit_device(rows, temp):
    """VT0, n, m and Ispec of the EKV model with a body factor, fitted on ln ID in moderate inversion."""
    low, high = FIT_CURRENTS
    rows = rows[(rows[:, 2] > low) & (rows[:, 2] < high)]
    if len(rows) < 20:
        raise SweepError(f"only {len(rows)} points of M1 at {temp} C lie between {low:g} and {high:g} A")
    ut = dm.thermal_voltage(temp)

    def current(parameters, gate, source):
        vt0, n, m, log_ispec = parameters
        ispec = math.exp(log_ispec)
        drive = (gate - vt0 - m * source) / (n * ut)
        # Invert v = 2q + ln q for q by Newton's method from the weak- or strong-inversion guess
        q = np.where(drive < 1, np.exp(np.minimum(drive, 1.0)), drive / 2)
        for _ in range(50):
            q = np.maximum(q - (2 * q + np.log(q) - drive) / (2 + 1 / q), 1e-30)
        return ispec * (q * q + q)

    def residual(parameters):
        return np.log(current(parameters, rows[:, 0], rows[:, 1]) / rows[:, 2])

    solution = least_squares(residual, [0.45, 1.3, 1.3, math.log(1e-3)], x_scale=[0.1, 0.1, 0.1, 1.0])
    if not solution.success:
        raise SweepError(f"the fit of M1 at {temp} C did not converge: {solution.message}")
    vt0, n, m, log_ispec = solution.x
    error = float(np.max(np.abs(solution.fun)))
    return {"vt0": float(vt0), "n": float(n), "m": float(m), "ispec": math.exp(log_ispec), "log_error": error}


def device_at(devices, temp):
    temps = sorted(devices)
    return {name: float(np.interp(temp, temps, [devices[t][name] for t in temps])) for name in ("vt0", "n", "m", "ispec")}


def bench_runs(out):
    """Model parameters and transistor figures from the model bench at typical and three temperatures."""
    say(f"model bench at typical, {', '.join(map(str, MARKER_TEMPERATURES))} C (extracted core and OTA)")
    signoff_sim.run([signoff_sim.CONFIG, "model", "--corner", "typical", "--at", "temp=" + ",".join(map(str, MARKER_TEMPERATURES)),
                     "-j", 2, "--out", out / "model"], out / "model.log")
    models, records = {}, {}
    for path in sorted((out / "model").rglob("model_parameters.json")):
        model, record = dm.load_parameters(path)
        models[model.temp], records[model.temp] = model, record
    if sorted(models) != MARKER_TEMPERATURES:
        raise SweepError(f"the model bench left parameters at {sorted(models)} C, not at {MARKER_TEMPERATURES}")
    return models, records


def interpolated(models, temp):
    """Every block parameter interpolated between the model bench's temperatures."""
    temps = sorted(models)
    tables = [dm.to_dict(models[t]) for t in temps]

    def walk(path):
        first = tables[0]
        for key in path:
            first = first[key]
        if isinstance(first, dict):
            return {key: walk((*path, key)) for key in first}
        values = []
        for table in tables:
            for key in path:
                table = table[key]
            values.append(table)
        return float(np.interp(temp, temps, values))

    return dm.from_dict(walk(()))


def with_gm(model, gm, gm1, temp):
    """A model whose Gm follows the reference, the PMOS share held in proportion and the drain noise with Gm."""
    changed = copy.deepcopy(model)
    core = changed.core
    core.noise_out *= gm / core.gm
    core.noise_cross_real *= math.sqrt(gm / core.gm)
    core.noise_cross_imag *= math.sqrt(gm / core.gm)
    core.gm, core.gm1 = gm, gm1
    changed.temp = temp
    return changed


def plot(path, x, lines, markers, xlabel, title, footnote):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain, noise) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for label, (s21, nf, style) in lines.items():
        gain.plot(x, s21, style, label=label)
        noise.plot(x, nf, style, label=label)
    if markers:
        temps = sorted(markers)
        gain.plot(temps, [markers[t][0] for t in temps], "ko", label="transistors, signoff sim model --at temp=-40,27,85")
        noise.plot(temps, [markers[t][1] for t in temps], "ko")
    gain.set_ylabel("S21 (dB)")
    noise.set_ylabel("NF (dB)")
    noise.set_xlabel(xlabel)
    gain.set_title(title, fontsize=9)
    gain.legend(fontsize=7, loc="best")
    for axis in (gain, noise):
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.text(0.01, 0.01, footnote, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)

    models, records = bench_runs(out)
    model, record = models[27], records[27]

    # Fit M1 and R1 over temperature
    say("M1 and R1 on the kit at typical, -40 to 85 C")
    folder = out / "device"
    log = run_deck(folder, "device.sp", device_deck(record["header"], CORE.read_text()))
    data, r1 = read_device(folder, log)
    devices = {temp: fit_device(rows, temp) for temp, rows in data.items()}
    for temp in TEMPERATURES:
        device = devices[temp]
        say(f"{temp:4d} C: VT0 {device['vt0']:.3f} V, n {device['n']:.3f}, m {device['m']:.3f}, "
            f"Ispec {device['ispec'] * 1e3:.3f} mA, fit within {device['log_error'] * 100:.1f}%, R1 {r1[temp]:.1f} ohm")
    temps = sorted(r1)
    tc = float(np.polyfit(temps, [r1[t] / r1[27] - 1 for t in temps], 1)[0])

    def r1_at(temp):
        return float(np.interp(temp, temps, [r1[t] for t in temps]))

    nominal = dm.bmr_gm1(r1[27], RATIO, devices[27], 27)
    weak = dm.weak_inversion_gm1(r1[27], RATIO)
    say(f"gm1 at typical: {nominal * 1e3:.2f} mS from the reference equation, {model.core.gm1 * 1e3:.2f} mS from the model bench, "
        f"{weak * 1e3:.2f} mS from K ln K / R1; R1 {r1[27]:.1f} ohm, tc1 {tc * 1e6:.0f} ppm/K")

    # Sweep R1, alone and with Rf
    alone, together = ([], []), ([], [])
    for factor in R1_SPAN:
        scale = dm.bmr_gm1(factor * r1[27], RATIO, devices[27], 27) / nominal
        for store, rf_scale in ((alone, 1.0), (together, factor)):
            changed = with_gm(model, model.core.gm * scale, model.core.gm1 * scale, 27)
            changed.core.gf /= rf_scale
            result = dm.figures(changed)
            store[0].append(result["s21_db"])
            store[1].append(result["nf_db"])

    # Sweep temperature, Gm from the reference and the rest between the bench's temperatures
    over = ([], [])
    for temp in TEMPERATURE_SPAN:
        device = device_at(devices, temp)
        scale = dm.bmr_gm1(r1_at(temp), RATIO, device, temp) / nominal
        result = dm.figures(with_gm(interpolated(models, temp), model.core.gm * scale, model.core.gm1 * scale, temp))
        over[0].append(result["s21_db"])
        over[1].append(result["nf_db"])
    for temp in MARKER_TEMPERATURES:
        device = device_at(devices, temp)
        say(f"gm1 at {temp} C: {dm.bmr_gm1(r1_at(temp), RATIO, device, temp) * 1e3:.2f} mS from the reference equation, "
            f"{models[temp].core.gm1 * 1e3:.2f} mS from the model bench")
    markers = {temp: (records[temp]["figures"]["transistor_s21_db"], records[temp]["figures"]["transistor_nf_db"])
               for temp in MARKER_TEMPERATURES}

    # Draw the plots
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot(PLOTS / "model_gain_r1.png", R1_SPAN * r1[27], {"R1 alone": (*alone, "b-"), "R1 and Rf together": (*together, "g--")}, {},
         "R1 (ohm)", "Model S21 and NF at 2.4 GHz against R1, typical corner, 27 C",
         "Made by python3 -m model.sweeps: gm1 from the reference equation with M1 fitted on the kit, every other parameter\n"
         "from signoff sim signoff/daubeta.toml model --corner typical (extracted core and OTA). NF includes Rg1 and Rg3.")
    plot(PLOTS / "model_gain_temperature.png", TEMPERATURE_SPAN, {"model": (*over, "b-")}, markers,
         "Temperature (C)", "Model S21 and NF at 2.4 GHz against temperature, typical corner",
         "Made by python3 -m model.sweeps: gm1 from the reference equation with M1 fitted on the kit, the other parameters\n"
         "interpolated between model bench runs at -40, 27 and 85 C (extracted core and OTA). Model NF includes Rg1 and Rg3.")

    summary = {"r1_ohm": r1, "r1_tc1_per_k": tc, "devices": devices, "gm1_reference_s": nominal, "gm1_bench_s": model.core.gm1,
               "gm1_weak_inversion_s": weak, "r1_factor": list(R1_SPAN), "r1_alone": alone, "r1_with_rf": together,
               "temperature_c": list(TEMPERATURE_SPAN), "temperature": over, "transistors": markers}
    (out / "sweeps.json").write_text(json.dumps(summary, indent=2) + "\n")
    for factor, gain, noise in zip(R1_SPAN[::5], alone[0][::5], alone[1][::5]):
        say(f"R1 x {factor:.2f}: S21 {gain:.2f} dB, NF {noise:.2f} dB (Rf held)")
    for temp, gain, noise in zip(TEMPERATURE_SPAN[::5], over[0][::5], over[1][::5]):
        say(f"{temp:5.1f} C: S21 {gain:.2f} dB, NF {noise:.2f} dB")
    say(f"wrote {PLOTS / 'model_gain_r1.png'} and {PLOTS / 'model_gain_temperature.png'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, BenchError, dm.ModelError, signoff_sim.SimError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
