"""Parameters of the Verilog-A gain and comparator model, from the model bench's logs."""

import math
import sys
from pathlib import Path

import numpy as np

from trivane.die import pin_code
from trivane.ngspice import SimulationError, parse_log

BOLTZMANN = 1.380649e-23
TONE_HZ = 2.44e9
CODES = 16

# Ld is not simulated: its L and Q are design values, as in trivane_rf and the coil model.
LD_L = 3.3e-9
LD_Q = 10.0
# its series loss is set for that Q at 2.44 GHz and stays the same across the band
LD_Q_HZ = 2.44e9

# source EMF of the -30 dBm tone; gains are to half of it
TONE_EMF_V = 0.02

# Block figures come from one run of benches/model_die.sp at the band edges and the tone, and
# the whole circuit's gain at the midpoints between them too, each named by its MHz.
FREQUENCIES_HZ = (2.402e9, 2.44e9, 2.48e9)
CHECK_FREQUENCIES_HZ = (2.402e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9)
TONE_INDEX = 1
DIE = ("model_die.log", "die_complete")
GAIN_NAMES = ("a_in", "gm", "g_out", "c_out") + tuple(f"c_code{code}" for code in range(CODES)) \
    + tuple(f"q_code{code}" for code in range(CODES)) \
    + ("g_det_on", "c_det_on", "g_det_off", "c_det_off", "g_rq", "c_rq", "g_mixer", "c_mixer")
# printed for every code, each the same block at its own operating point
SHARED = ("g_det_off", "c_det_off", "g_rq", "c_rq", "g_mixer", "c_mixer")
# the core's two-port fit must explain its current at every code this closely
CORE_FIT_TOLERANCE = 1e-3

NOISE = ("model_noise.log", "noise_complete", ("c_sample", "det_noise_v"))

POSITIVE = ("a_in", "gm", "c_sample", "det_noise_v") + tuple(f"c_code{code}" for code in range(CODES)) \
    + tuple(f"q_code{code}" for code in range(CODES))


def checked(path, figures, printed, name):
    if printed not in figures:
        raise SimulationError(f"{path}: no figure {printed} was printed")
    value = figures[printed]
    if not math.isfinite(value):
        raise SimulationError(f"{path}: {printed} = {value} is not finite")
    if name in POSITIVE and not value > 0:
        raise SimulationError(f"{path}: {printed} = {value} must be positive")
    return value


def read_log(path, complete):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such log")
    figures = parse_log(path.read_text(errors="replace"), path)
    if figures.get(complete) != 1:
        raise SimulationError(f"{path}: the run did not reach its end ({complete})")
    return path, figures


def read_block(path, complete, names):
    """The named figures of one block run's log, which must have run to its end."""
    path, figures = read_log(path, complete)
    return {name: checked(path, figures, name, name) for name in names}


def mhz(frequency_hz):
    return f"{frequency_hz / 1e6:.0f}"


def complex_figure(path, figures, name, frequency_hz, code):
    real = checked(path, figures, f"{name}_re_{mhz(frequency_hz)}_code{code}", name)
    imag = checked(path, figures, f"{name}_im_{mhz(frequency_hz)}_code{code}", name)
    return complex(real, imag)


def core_figures(out, gate, current, omega):
    """a_in, gm, g_out and c_out from the metered core at every code.

    The drain current is gm v(gate) less y_out v(out), and the gate is a (for EMF/2 = 0.5) plus
    b v(out) through the core's feedback, so both follow from a least-squares fit over the codes.
    The model has no feedback path, so the output admittance it takes is y_out - gm b, what the
    drain shows with the source at rest.
    """
    out, gate, current = (np.asarray(values, dtype=complex) for values in (out, gate, current))
    if len(out) < 2 or np.ptp(np.abs(out)) == 0:
        raise SimulationError("the core fit needs codes with different swings at out")
    (gm, y_out), *_ = np.linalg.lstsq(np.column_stack([gate, -out]), current, rcond=None)
    residual = np.max(np.abs(gm * gate - y_out * out - current)) / np.max(np.abs(current))
    if not residual < CORE_FIT_TOLERANCE:
        raise SimulationError(f"the core's current does not fit gm v(gate) - y_out v(out) ({residual:.2e})")
    (a, b), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(out), out]), gate, rcond=None)
    y_drain = y_out - gm * b
    return {"a_in": abs(a) / 0.5, "gm": abs(gm), "g_out": y_drain.real, "c_out": y_drain.imag / omega}


def read_die(folder, bank_ports=(0, 1, 2, 3)):
    """Block figures at each of FREQUENCIES_HZ, and the circuit's gain at every code at each of
    CHECK_FREQUENCIES_HZ.

    bank_ports gives, for each bank bit pin, the code port that trivane_rf wires to it, so each
    bank figure is filed under the code at the bank's own pins.
    """
    path, figures = read_log(Path(folder) / DIE[0], DIE[1])
    blocks = []
    for frequency in FREQUENCIES_HZ:
        label = mhz(frequency)
        values = {}
        out, gate, current = [], [], []
        shared = {name: [] for name in SHARED}
        for code in range(CODES):
            pins = pin_code(code, bank_ports)
            for name in ("c", "q"):
                values[f"{name}_code{pins}"] = checked(path, figures, f"{name}_{label}_code{code}", f"{name}_code0")
            out.append(complex_figure(path, figures, "out", frequency, code))
            gate.append(complex_figure(path, figures, "gate", frequency, code))
            current.append(complex_figure(path, figures, "core", frequency, code))
            for name in SHARED:
                shared[name].append(checked(path, figures, f"{name}_{label}_code{code}", name))
        if len(values) != 2 * CODES:
            raise SimulationError(f"{path}: the bank's pins did not see every code")
        values.update(core_figures(out, gate, current, 2 * math.pi * frequency))
        for name, series in shared.items():
            values[name] = float(np.mean(series))
        for name in ("g_det_on", "c_det_on"):
            values[name] = checked(path, figures, f"{name}_{label}", name)
        for name in POSITIVE:
            if name in values and not values[name] > 0:
                raise SimulationError(f"{path}: {name} = {values[name]} at {label} MHz must be positive")
        blocks.append(values)
    circuit = [[checked(path, figures, f"circuit_gain_db_{mhz(frequency)}_code{code}", "gain") for code in range(CODES)]
               for frequency in CHECK_FREQUENCIES_HZ]
    return blocks, circuit


def interpolated(values, frequency_hz):
    """The quadratic through the three frequencies' values, at frequency_hz."""
    if len(values) != len(FREQUENCIES_HZ):
        raise SimulationError("a figure needs one value at each of the three frequencies")
    total = 0.0
    for index, (node, value) in enumerate(zip(FREQUENCIES_HZ, values)):
        weight = 1.0
        for other_index, other in enumerate(FREQUENCIES_HZ):
            if other_index != index:
                weight *= (frequency_hz - other) / (node - other)
        total += weight * value
    return total


def gain_parameters(blocks, frequency_hz=FREQUENCIES_HZ[TONE_INDEX]):
    """Parameters of trivane_gain at one frequency, before the detector's transfer is known."""
    parameters = {name: interpolated([figures[name] for figures in blocks], frequency_hz) for name in GAIN_NAMES}
    parameters.update(tone_hz=frequency_hz, ld_l=LD_L, ld_q=LD_Q, ld_q_hz=LD_Q_HZ)
    return parameters


def tank_gain_db(parameters, code, detector_on=False):
    """A_in gm |Z_tank| at the tone for one code, in dB to half the source EMF."""
    omega = 2 * math.pi * parameters["tone_hz"]
    state = "on" if detector_on else "off"
    c_bank = parameters[f"c_code{code}"]
    g_bank = omega * c_bank / parameters[f"q_code{code}"]
    ld = complex(2 * math.pi * parameters["ld_q_hz"] * parameters["ld_l"] / parameters["ld_q"],
                 omega * parameters["ld_l"])
    admittance = (complex(parameters["g_out"], omega * parameters["c_out"])
                  + complex(g_bank, omega * c_bank)
                  + 1 / ld
                  + complex(parameters["g_rq"], omega * parameters["c_rq"])
                  + complex(parameters["g_mixer"], omega * parameters["c_mixer"])
                  + complex(parameters[f"g_det_{state}"], omega * parameters[f"c_det_{state}"]))
    return 20 * math.log10(parameters["a_in"] * parameters["gm"] / abs(admittance))


def model_gains_db(parameters, detector_on=False):
    return [tank_gain_db(parameters, code, detector_on) for code in range(CODES)]


def swing_v(gain_db):
    """Peak tank swing that the -30 dBm tone gives at this gain."""
    return TONE_EMF_V / 2 * 10 ** (gain_db / 20)


def detector_transfer(det_low_v, det_high_v, step_db):
    """det_0 and slope_db (V/dB) from two settled levels step_db apart."""
    slope = (det_high_v - det_low_v) / step_db
    if not slope > 0:
        raise SimulationError(f"detector slope {slope * 1e3:.4g} mV/dB is not positive")
    return det_low_v, slope


def noise_sigmas(det_noise_v, c_sample, temperature_c):
    """rms noise on det and the kT/C of the hold capacitor, both estimates."""
    if not c_sample > 0:
        raise SimulationError(f"sampling capacitance {c_sample} is not positive")
    hold = math.sqrt(BOLTZMANN * (temperature_c + 273.15) / c_sample)
    return det_noise_v, hold


def decision_noise_v(det_sigma, hold_sigma):
    """rms of present less held: det twice, decorrelated, and the hold node once."""
    return math.sqrt(2 * det_sigma ** 2 + hold_sigma ** 2)


def noise_source(name, node, sigma, generator, period_s, stop_s, offset_s, edge_s=100e-12):
    """A PWL source that takes a fresh normal value every period, stepping at offset plus k periods."""
    steps = int(math.ceil((stop_s - offset_s) / period_s)) + 1
    values = sigma * generator.standard_normal(steps + 1)
    points = [(0.0, values[0])]
    for index in range(steps):
        time = offset_s + index * period_s
        points.append((time, values[index]))
        points.append((time + edge_s, values[index + 1]))
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time:.6g} {value:.6g}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def model_card(card, module, parameters):
    lines = [f".model {card} {module}"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    """Print the gain model's card and its gain at every code from the block logs in a run folder."""
    if len(argv) != 2:
        print("usage: python3 -m model.parameters RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        blocks, _ = read_die(argv[1])
        parameters = gain_parameters(blocks)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(model_card("gain_card", "trivane_gain", parameters), end="")
    for code, gain in enumerate(model_gains_db(parameters)):
        print(f"* code {code:2d}  {gain:7.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
