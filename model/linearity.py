"""Linearity of the core and the buffer from their own netlists."""

import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import bench
from rfmeas.wrdata import ReductionError, need, read_table

ROOT = Path(__file__).resolve().parents[1]
Z0 = 50.0
MEASURE_HZ = 2.4e9
COMPRESSION_DB = 1.0
TIMEOUT_S = 1800

# Each block is driven at 1 GHz, well above the 30 to 80 MHz bias filter poles and well below the
# 3 GHz output resonance. Below the poles the filters would follow the signal, and near the
# resonance the polynomial would hold memory. DC cannot be used, because Cin and the buffer's
# input and output MIMs block it at the ports.
TEST_HZ = 1e9
SETTLE_S = 40e-9
WINDOW_S = 10e-9
STEP_S = 5e-12

# Input amplitudes in volts, the smallest for the derivatives and the rest past compression
AMPLITUDES = {
    "core": [0.004, 0.008, 0.012, 0.016, 0.024, 0.032, 0.048, 0.064, 0.08, 0.1, 0.125, 0.16, 0.2, 0.25],
    "buffer": [0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8],
}

# Derivatives come from the amplitudes whose gain lies within this of the small-signal gain
FIT_DB = 0.5

# Core load resistances tried at LDC, in ohm, and the largest move of OUT they may cause
OUT_DRIFT_V = 0.01
LOADS = [10, 20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 1e4, 2e4, 5e4, 1e5]

PORT_NODES = ["in", "out", "ldc", "pg", "fbp", "fbn", "nb", "nc", "pc", "pdb", "bn", "vdd", "vddo", "vsso", "rfout"]
BUFFER_NODES = ("bn", "vddo", "vsso", "rfout")
LINE = re.compile(r"^(\w+) (\S+)$")


class LinearityError(Exception):
    pass


def say(text):
    print(f"linearity: {text}", file=sys.stderr, flush=True)


def includes():
    return bench.includes(bench.environment())


def macro_nets(netlist):
    """The rf deck's net under each core port, the buffer's BN, VDDO, VSSO and OUT (as rfout), and VSS."""
    cells = bench.subcircuits(Path(netlist).read_text(errors="replace"))
    deck, top = bench.RF_DECK.read_text(), bench.TOP.read_text()
    core = bench.block_ports(cells, "daubeta_core", deck, top)
    buffer = bench.block_ports(cells, "daubeta_buffer", deck, top)
    bench.check_ports(core, "daubeta_core", [node for node in PORT_NODES if node not in BUFFER_NODES] + ["vss"])
    bench.check_ports(buffer, "daubeta_buffer", ["bn", "vddo", "vsso", "out", "vss"])
    return {**core, "bn": buffer["bn"], "vddo": buffer["vddo"], "vsso": buffer["vsso"], "rfout": buffer["out"]}


def run(folder, name, deck):
    """Run one deck in ngspice in the run folder and return its log."""
    return bench.run_deck(folder, name, deck, log_name=f"{Path(name).stem}.log", timeout=TIMEOUT_S)


def read_values(path):
    """Lines of "name value" that a deck wrote."""
    if not path.is_file():
        raise LinearityError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise LinearityError(f"{path}: not a line of name and value: {line}")
        values[match.group(1)] = float(match.group(2))
    return values


def macro_deck(settings, nets):
    """The whole macro on its board woken from power-down, its port voltages against VSS and its voltage gains at 2.4 GHz."""
    deck = bench.RF_DECK.read_text()
    board, dut = bench.instance_line(deck, "daubeta_board"), bench.instance_line(deck, "daubeta")
    ground = nets["vss"]
    saves = " ".join(f"v({nets[node]})" for node in PORT_NODES)
    echoes = "\n".join(f'let value = v({nets[node]}) - v({ground})\necho "{node} $&value" >> macro_op.txt' for node in PORT_NODES)
    return f"""daubeta operating point and gains for the linearity model
{bench.includes(settings, bench.TOP, bench.BOARD)}
* Supplies and pin meters as in the rf bench, PD released at 0.5 us while parked
.param park=1
vsupply supply 0 {{vdd}}
vsupplyo supplyo 0 {{vdd}}
vdd vdd vdd_board 0
vddo vddo vddo_board 0
vpd pd_drive 0 pwl(0 {{vdd*park}} 0.5u {{vdd*park}} 0.501u 0)
rpd pd_drive pd 1k

* Ports of 50 ohm at the board's connectors
vp1 emf1 0 dc 0 ac 1
rp1 emf1 rfin 50
rp2 rfout 0 50
{board}
{dut}

.param guess_pg=0 guess_out=0 guess_fbp=0 guess_nc=0 guess_nc2=0
.nodeset v(xdut.pg)={{guess_pg}} v(xdut.out)={{guess_out}} v(xdut.fbp)={{guess_fbp}} v(xdut.nc)={{guess_nc}} v(xdut.xcore.nc2)={{guess_nc2}}

.control
* Wake the loop first, because the DC equations also hold at the parked loop
save v(xdut.pg) v(xdut.out) v(xdut.fbp) v(xdut.nc) v(xdut.xcore.nc2)
tran 5n 6u
let guess = v(xdut.pg)[length(time) - 1]
alterparam guess_pg = $&guess
let guess = v(xdut.out)[length(time) - 1]
alterparam guess_out = $&guess
let guess = v(xdut.fbp)[length(time) - 1]
alterparam guess_fbp = $&guess
let guess = v(xdut.nc)[length(time) - 1]
alterparam guess_nc = $&guess
let guess = v(xdut.xcore.nc2)[length(time) - 1]
alterparam guess_nc2 = $&guess
alterparam park = 0
reset

* Write the port voltages
save vdd#branch {saves} v({ground}) v(emf1)
op
let value = -1000 * vdd#branch
echo "core_ma $&value" > macro_op.txt
{echoes}

* Write the voltage gains of the input network, the core and the buffer, the last to its own pin
ac lin 1 {MEASURE_HZ:g} {MEASURE_HZ:g}
let value = mag(v({nets["in"]}) / v(emf1))
echo "input_gain $&value" > macro_ac.txt
let value = mag(v({nets["out"]}) / v({nets["in"]}))
echo "core_gain $&value" >> macro_ac.txt
let value = mag(v({nets["rfout"]}) / v({nets["out"]}))
echo "buffer_gain $&value" >> macro_ac.txt
.endc
.end
"""


def sources(nodes, voltages):
    return "\n".join(f"v{node} {node} 0 dc {voltages[node]:.6f}" for node in nodes)


def core_deck(voltages, analysis, load=1e3):
    """The core alone, its bias ports held at the macro's voltages and LDC fed through rload."""
    return f"""daubeta core transfer for the linearity model
{includes()}
.param amplitude=0 rload={load:.6g}
vdd vdd 0 {voltages["vdd"]:.6f}
{sources(["pg", "fbp", "nb", "nc", "pc", "pdb"], voltages)}
vldc ldc_feed 0 dc {voltages["ldc"]:.6f}
rload ldc_feed ldc {{rload}}
vin in 0 dc {voltages["in"]:.6f} ac 1 sin({voltages["in"]:.6f} {{amplitude}} {TEST_HZ:g})
xcore vdd 0 in out ldc pg fbp fbn nb nc pc pdb daubeta_core
{analysis}.end
"""


def buffer_deck(voltages, analysis):
    """The buffer alone into 50 ohm, its bias ports held at the macro's voltages."""
    return f"""daubeta buffer transfer for the linearity model
{includes()}
.param amplitude=0
vdd vdd 0 {voltages["vdd"]:.6f}
vddo vddo 0 {voltages["vddo"]:.6f}
{sources(["vsso", "pg", "pdb", "bn"], voltages)}
vin in 0 dc {voltages["out"]:.6f} ac 1 sin({voltages["out"]:.6f} {{amplitude}} {TEST_HZ:g})
xbuffer vdd vddo 0 vsso in pg pdb bn out daubeta_buffer
rload out 0 50
{analysis}.end
"""


def load_sweep():
    """AC gain at the test frequency against the resistance that feeds LDC."""
    loads = " ".join(f"{load:g}" for load in LOADS)
    return f""".control
foreach load {loads}
  alterparam rload = $load
  reset
  op
  let value = v(out)
  echo "out_$load $&value" >> core_loads.txt
  ac lin 1 {TEST_HZ:g} {TEST_HZ:g}
  let value = mag(v(out) / v(in))
  echo "gain_$load $&value" >> core_loads.txt
  destroy all
end
.endc
"""


def amplitude_sweep(block, amplitudes, supply):
    """Transient records at each input amplitude, each with its window of whole periods."""
    points = " ".join(f"{amplitude:g}" for amplitude in amplitudes)
    stop = SETTLE_S + WINDOW_S
    return f""".control
set wr_singlescale
set wr_vecnames
save v(in) v(out) {supply}#branch
op
let value = -1000 * {supply}#branch
echo "supply_ma $&value" > {block}_op.txt
let value = v(out)
echo "out $&value" >> {block}_op.txt
destroy all
foreach amplitude {points}
  alterparam amplitude = $amplitude
  reset
  tran {STEP_S:g} {stop:g} {SETTLE_S - 1e-9:g} {STEP_S:g}
  wrdata {block}_{{$amplitude}}.txt v(in) v(out)
  destroy all
end
.endc
"""


def harmonics(path, orders=(1, 2)):
    """Input and output phasors at the test frequency and its harmonics, over the window."""
    columns = read_table(path, "time")
    time, source, output = need(columns, ["time", "v(in)", "v(out)"], path)
    if time[0] > SETTLE_S * (1 + 1e-9) or time[-1] < (SETTLE_S + WINDOW_S) * (1 - 1e-9):
        raise ReductionError(f"{path} misses the window from {SETTLE_S:.4g} to {SETTLE_S + WINDOW_S:.4g} s")
    samples = int(round(WINDOW_S / STEP_S))
    grid = SETTLE_S + STEP_S * np.arange(samples)
    periods = int(round(TEST_HZ * WINDOW_S))
    source, output = (2 * np.fft.rfft(np.interp(grid, time, values)) / samples for values in (source, output))
    return {order: (source[periods * order], output[periods * order]) for order in orders}


def polynomial(records):
    """Coefficients a1, a2, a3 of a memoryless cubic from the fundamental and the second harmonic.

    a1 and a3 come from the fundamental's gain against amplitude, which goes as a1 + 3/4 a3 A^2.
    IM3 falls beside the tones, so it sees the same coupling capacitors as the fundamental, while the
    third harmonic would see other impedances. a2 comes from the second harmonic, a2/2 A^2.
    """
    rows = []
    for path in records:
        phasors = harmonics(path)
        source, output = phasors[1]
        rows.append((abs(source), output / source, phasors[2][1] / source**2))
    levels = np.array([row[0] for row in rows])
    gains = np.array([row[1] for row in rows])
    seconds = np.array([row[2] for row in rows])
    small = abs(gains[0])
    fitted = np.abs(20 * np.log10(np.abs(gains) / small)) <= FIT_DB
    if fitted.sum() < 3:
        raise LinearityError(f"only {fitted.sum()} amplitudes lie within {FIT_DB} dB of the small-signal gain, and the fit needs three")

    # Fit the describing function in A^2, then keep the memoryless part
    degree = 2 if fitted.sum() >= 5 else 1
    design = np.vander(levels[fitted] ** 2, degree + 1, increasing=True)
    coefficients = np.linalg.lstsq(design, gains[fitted], rcond=None)[0]
    first, cubic = coefficients[0], coefficients[1]
    a1 = abs(first) * np.sign(first.real)
    ratio = cubic / first
    a3 = 4 / 3 * abs(ratio) * np.sign(ratio.real) * a1
    second = seconds[fitted][:3].mean()
    a2 = 2 * abs(second) * np.sign(second.real)

    # Find where the measured gain falls 1 dB, between amplitudes
    drop = 20 * np.log10(np.abs(gains) / abs(first))
    compressed = None
    for index in range(1, len(levels)):
        if drop[index] <= -COMPRESSION_DB < drop[index - 1]:
            fraction = (drop[index - 1] + COMPRESSION_DB) / (drop[index - 1] - drop[index])
            compressed = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
            break
    return {"a1": float(a1), "a2": float(a2), "a3": float(a3), "phase_deg": float(np.degrees(np.angle(ratio * np.sign(ratio.real)))),
            "swept_1db": compressed, "least_db": float(drop.min()), "largest": float(levels[-1])}


# Intercept, compression and cascade of memoryless cubics as in B. Razavi, RF Microelectronics,
# second edition, Sections 2.2.2 (gain compression), 2.2.4 (intermodulation) and 2.2.5 (cascaded
# nonlinear stages)
def iip3_amplitude(a1, a3):
    """Input amplitude of the third-order intercept of a memoryless cubic."""
    return math.sqrt(4 / 3 * abs(a1 / a3))


def compression_amplitude(a1, a3):
    """Input amplitude at which a memoryless cubic compresses by 1 dB, or None if it expands."""
    if a1 * a3 >= 0:
        return None
    return math.sqrt((1 - 10 ** (-COMPRESSION_DB / 20)) * 4 / 3 * abs(a1 / a3))


def cascade(first, gain, second):
    """Input amplitude of a cascade from each stage's amplitude at its own input and the first stage's gain."""
    return 1 / math.sqrt(1 / first**2 + gain**2 / second**2)


def source_dbm(amplitude, voltage_gain):
    """Available power of the 50 ohm source that gives this amplitude after the given voltage gain."""
    emf = amplitude / voltage_gain
    return 10 * math.log10(emf**2 / (8 * Z0) / 1e-3)


def choose_load(values, target):
    """The LDC resistance at which the core's gain at the test frequency matches its gain at 2.4 GHz."""
    gains = np.array([values[f"gain_{load:g}"] for load in LOADS])
    if np.any(np.diff(gains) <= 0):
        raise LinearityError("the core's gain does not rise with its load resistance")
    if not gains[0] <= target <= gains[-1]:
        raise LinearityError(f"the core's gain at 2.4 GHz, {target:.4g}, lies outside {gains[0]:.4g} to {gains[-1]:.4g} at {TEST_HZ:g} Hz")
    return float(10 ** np.interp(target, gains, np.log10(LOADS)))


def stage(folder, block, deck, voltages, supply):
    """Records of one block at every amplitude, reduced to its polynomial."""
    amplitudes = AMPLITUDES[block]
    run(folder, f"{block}.sp", deck(voltages, amplitude_sweep(block, amplitudes, supply)))
    operating = read_values(folder / f"{block}_op.txt")
    records = [folder / f"{block}_{amplitude:g}.txt" for amplitude in amplitudes]
    return polynomial(records), operating


def reduce(folder):
    folder = Path(folder)

    say("waking the macro on its board for its port voltages and gains")
    settings = bench.environment()
    run(folder, "macro.sp", macro_deck(settings, macro_nets(settings["SIGNOFF_NETLIST"])))
    voltages = read_values(folder / "macro_op.txt")
    gains = read_values(folder / "macro_ac.txt")
    if voltages["core_ma"] < 0.3:
        raise LinearityError(f"the macro's core draws {voltages['core_ma']:.3f} mA, so its loop did not wake")

    # Feed LDC through the resistor that gives the core its 2.4 GHz gain at the test frequency, so OUT
    # swings as far as in the macro. With LDC held at VDD alone, Cd would load OUT with 80 ohm at 1 GHz.
    say("matching the core's load to its gain at 2.4 GHz")
    run(folder, "core_loads.sp", core_deck(voltages, load_sweep()))
    loads = read_values(folder / "core_loads.txt")
    load = choose_load(loads, gains["core_gain"])

    # The held ports must give the core the macro's own operating point
    drift = max(abs(loads[f"out_{value:g}"] - voltages["out"]) for value in LOADS)
    if drift > OUT_DRIFT_V:
        raise LinearityError(f"the core alone moves OUT by {drift * 1e3:.1f} mV from the macro's {voltages['out']:.4f} V")

    say(f"sweeping the core with {load:.0f} ohm at LDC")
    core, core_op = stage(folder, "core", functools.partial(core_deck, load=load), voltages, "vdd")

    say("sweeping the buffer into 50 ohm")
    buffer, buffer_op = stage(folder, "buffer", buffer_deck, voltages, "vddo")

    # Refer each stage to the source
    input_gain, core_gain = gains["input_gain"], abs(core["a1"])
    referred = {"core": input_gain, "buffer": input_gain * core_gain}
    stages = {"core": core, "buffer": buffer}
    intercepts = {name: iip3_amplitude(result["a1"], result["a3"]) for name, result in stages.items()}
    points = {name: compression_amplitude(result["a1"], result["a3"]) for name, result in stages.items()}
    if None in points.values():
        raise LinearityError("a stage's cubic expands, so the cascade has no 1 dB compression point from its derivatives")
    for name, result in stages.items():
        if result["swept_1db"] is None:
            raise LinearityError(f"the {name}'s gain falls only {result['least_db']:.2f} dB up to {result['largest']:.3g} V")
    if np.sign(core["a3"] / core["a1"]) != np.sign(buffer["a3"] / buffer["a1"]):
        say("one stage expands and the other compresses, so the cascade figures are the worst case")

    figures = {
        "iip3_dbm": source_dbm(cascade(intercepts["core"], core_gain, intercepts["buffer"]), input_gain),
        "p1db_dbm": source_dbm(cascade(points["core"], core_gain, points["buffer"]), input_gain),
    }
    for name in stages:
        figures[f"{name}_iip3_dbm"] = source_dbm(intercepts[name], referred[name])
        figures[f"{name}_p1db_dbm"] = source_dbm(points[name], referred[name])
        figures[f"{name}_swept_p1db_dbm"] = source_dbm(stages[name]["swept_1db"], referred[name])

    # Swings at each stage's measured 1 dB point, and what the buffer's sink can drive into 50 ohm
    kept = 10 ** (-COMPRESSION_DB / 20)
    figures["core_swing_1db_v"] = core["swept_1db"] * abs(core["a1"]) * kept
    figures["buffer_input_1db_v"] = buffer["swept_1db"]
    figures["buffer_op1db_dbm"] = load_dbm(buffer["swept_1db"] * abs(buffer["a1"]) * kept)
    figures["buffer_sink_ma"] = buffer_op["supply_ma"]
    figures["sink_limit_dbm"] = load_dbm(buffer_op["supply_ma"] * 1e-3 * Z0)

    # Coefficients and gains behind the figures
    for name, result in stages.items():
        for order in ("a1", "a2", "a3"):
            figures[f"{name}_{order}"] = result[order]
        say(f"{name}: the A^2 term of the gain lies {result['phase_deg']:.1f} degrees off the gain's own axis")
    figures["input_gain"] = input_gain
    figures["core_gain_2g4"] = gains["core_gain"]
    figures["buffer_gain_2g4"] = gains["buffer_gain"]
    figures["core_load_ohm"] = load
    figures["core_ma"] = core_op["supply_ma"]

    first = min(stages, key=lambda name: figures[f"{name}_swept_p1db_dbm"])
    say(f"the {first} compresses first in the block sweeps")
    return figures


def load_dbm(volts):
    """Power of this amplitude across 50 ohm."""
    return 10 * math.log10(volts**2 / (2 * Z0) / 1e-3)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("linearity: SIGNOFF_DIR is not set, so run this through signoff sim", file=sys.stderr)
        return 1
    try:
        figures = reduce(folder)
    except (LinearityError, bench.BenchError, ReductionError, OSError, KeyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
