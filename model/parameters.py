"""Parameters of the Verilog-A gain and comparator model, from the block runs' logs."""

import math
import sys
from pathlib import Path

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

# Block figures and the whole-circuit gains come from one run of benches/model_die.sp at the
# band edges and the tone, f0, f1 and f2 in its printed names.
FREQUENCIES_HZ = (2.402e9, 2.44e9, 2.48e9)
TONE_INDEX = 1
DIE = ("model_die.log", "die_complete")
GAIN_NAMES = ("a_in", "gm", "g_out", "c_out") + tuple(f"c_code{code}" for code in range(CODES)) \
    + tuple(f"q_code{code}" for code in range(CODES)) \
    + ("g_det_on", "c_det_on", "g_det_off", "c_det_off", "g_rq", "c_rq", "g_mixer", "c_mixer")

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


def printed_name(name, index):
    """c_code3 at f1 is printed c_f1_code3, a_in at f1 a_in_f1."""
    for prefix in ("c_code", "q_code", "circuit_gain_db_code"):
        if name.startswith(prefix):
            return f"{prefix[:-5]}_f{index}_code{name[len(prefix):]}"
    return f"{name}_f{index}"


def read_die(folder):
    """Block figures and the circuit's gain at every code, one dict and one list per frequency."""
    path, figures = read_log(Path(folder) / DIE[0], DIE[1])
    blocks, circuit = [], []
    for index in range(len(FREQUENCIES_HZ)):
        blocks.append({name: checked(path, figures, printed_name(name, index), name) for name in GAIN_NAMES})
        circuit.append([checked(path, figures, printed_name(f"circuit_gain_db_code{code}", index), "gain")
                        for code in range(CODES)])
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
