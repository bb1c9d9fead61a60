#!/usr/bin/env python3
"""Python model of the Pemwake DAC: static errors under unit mismatch, output pole and noise.

    python3 model/pemwake_model.py report INPUTS
    python3 model/pemwake_model.py weights --sigma S --seed N --out FILE

INPUTS is the file that benches/model.py writes from its transistor runs. Every
figure printed here comes from the model, not from a simulation.
"""

import argparse
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23

THERMOMETER = [(f"t{index}", 16) for index in range(15)]
BINARY = [("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1)]
SEGMENTS = THERMOMETER + BINARY
CODES = 256

DNL_LIMIT = 0.5
INL_LIMIT = 1.0
SAMPLES = 10000
SEED = 1
LOW_FREQUENCY = 1e3


class ModelError(Exception):
    pass


# transfer

def code_matrix():
    """Which segments each code turns on: code = 16 * msb + lsb turns on t0..t(msb-1) and lsb's bits."""
    matrix = np.zeros((CODES, len(SEGMENTS)))
    for code in range(CODES):
        msb, lsb = divmod(code, 16)
        matrix[code, :msb] = 1
        for bit, weight in enumerate((8, 4, 2, 1)):
            matrix[code, len(THERMOMETER) + bit] = 1 if lsb & weight else 0
    return matrix


def segment_weights(sigma, samples, rng):
    """Each segment's current in units, the sum of (1 + e_k) over its cells, e_k ~ N(0, sigma)."""
    columns = []
    for _, units in SEGMENTS:
        errors = rng.normal(0.0, sigma, size=(samples, units))
        columns.append(np.sum(1.0 + errors, axis=1))
    return np.stack(columns, axis=1)


def transfer(weights, load_ohm, unit_current):
    """out(code) = RL * sum over the cells that the code turns on of I_unit * (1 + e_k)."""
    return load_ohm * unit_current * (np.atleast_2d(weights) @ code_matrix().T)


def dnl_inl(out):
    """DNL and end-point INL of each sample, in LSB, one row a sample."""
    out = np.atleast_2d(out)
    lsb = (out[:, -1] - out[:, 0]) / (CODES - 1)
    if np.any(lsb <= 0):
        raise ModelError("the output does not rise from code 0 to 255")
    dnl = np.diff(out, axis=1) / lsb[:, None] - 1.0
    inl = (out - out[:, :1]) / lsb[:, None] - np.arange(CODES)
    return dnl, inl


def linearity(sigma, samples=SAMPLES, seed=SEED, load_ohm=1.0, unit_current=1.0):
    """Worst |DNL| and |INL| of each of the samples."""
    rng = np.random.default_rng(seed)
    out = transfer(segment_weights(sigma, samples, rng), load_ohm, unit_current)
    dnl, inl = dnl_inl(out)
    return np.max(np.abs(dnl), axis=1), np.max(np.abs(inl), axis=1)


def yield_pct(worst, limit):
    return 100.0 * np.count_nonzero(worst <= limit) / worst.size


# output pole and noise

def output_pole(load_ohm, capacitance):
    return 1.0 / (2 * math.pi * load_ohm * capacitance)


def white_noise(density, pole, low=LOW_FREQUENCY):
    """Mean square of a white density through one pole, from low upwards.

    Far above low this is density times the noise-equivalent bandwidth, pi/2 times the pole.
    """
    return density * pole * (math.pi / 2 - math.atan(low / pole))


def flicker_noise(coefficient, pole, low=LOW_FREQUENCY):
    """Mean square of coefficient / f through one pole, from low upwards.

    The pole bounds the band above. Flicker is counted to infinite frequency through
    it, so the figure errs high by what lies beyond the 1 GHz end of the .noise run.
    """
    return coefficient / 2 * math.log(1 + (pole / low) ** 2)


def source_noise(source, out_pole, low=LOW_FREQUENCY):
    """One source's mean square at out: its own pole if it has one, else the output pole."""
    pole = source["pole"] or out_pole
    return white_noise(source["white"], pole, low) + flicker_noise(source["flicker"], pole, low)


def integrated_noise(sources, out_pole, low=LOW_FREQUENCY):
    """RMS output noise from low upwards, summed as mean squares over the sources."""
    return math.sqrt(sum(source_noise(source, out_pole, low) for source in sources))


# inputs written by benches/model.py

SCALARS = ("corner", "load_ohm", "cout_f", "unit_current_a", "unit_sigma", "transistor_noise_v")


def read_inputs(path):
    """Model inputs: 'name value' lines, and one 'source NAME WHITE FLICKER POLE' line a noise source.

    WHITE is in V^2/Hz at out, FLICKER in V^2 (density times frequency), POLE in Hz or 'out'.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read model inputs: {error}") from None
    inputs = {"sources": []}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "source" and len(fields) == 5:
                pole = None if fields[4] == "out" else float(fields[4])
                source = {"name": fields[1], "white": float(fields[2]), "flicker": float(fields[3]), "pole": pole}
                if source["white"] < 0 or source["flicker"] < 0 or (pole is not None and pole <= 0):
                    raise ValueError("negative density or pole")
                inputs["sources"].append(source)
            elif fields[0] in SCALARS and len(fields) == 2:
                inputs[fields[0]] = fields[1] if fields[0] == "corner" else float(fields[1])
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ModelError(f"{path} line {number}: {error}: {line.strip()}") from None
    missing = [name for name in SCALARS if name not in inputs]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    if not inputs["sources"]:
        raise ModelError(f"{path} lists no noise source")
    for name in SCALARS[1:]:
        if not math.isfinite(inputs[name]) or inputs[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive, not {inputs[name]}")
    return inputs


def report(inputs, samples=SAMPLES, seed=SEED):
    """The model's figures from its inputs."""
    sigma = inputs["unit_sigma"]
    load, unit = inputs["load_ohm"], inputs["unit_current_a"]
    dnl, inl = linearity(sigma, samples, seed, load, unit)
    pole = output_pole(load, inputs["cout_f"])
    noise = integrated_noise(inputs["sources"], pole)
    transistors = inputs["transistor_noise_v"]
    return {
        "unit_sigma_pct": 100 * sigma,
        "full_scale_v": load * unit * (CODES - 1),
        "dnl_yield_pct": yield_pct(dnl, DNL_LIMIT),
        "inl_yield_pct": yield_pct(inl, INL_LIMIT),
        "dnl_median_lsb": float(np.median(dnl)),
        "inl_median_lsb": float(np.median(inl)),
        "pole_mhz": pole / 1e6,
        "noise_uvrms": noise * 1e6,
        "noise_error_pct": 100 * abs(noise - transistors) / transistors,
    }


def write_weights(path, sigma, seed):
    """One sample's segment weights in LSB, one 'NAME WEIGHT' line a segment."""
    weights = segment_weights(sigma, 1, np.random.default_rng(seed))[0]
    with open(path, "w") as handle:
        for (name, _), weight in zip(SEGMENTS, weights):
            handle.write(f"{name} {weight:.6f}\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Pemwake DAC model")
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("report", help="figures from a model inputs file")
    figures.add_argument("inputs")
    figures.add_argument("--samples", type=int, default=SAMPLES)
    weights = commands.add_parser("weights", help="segment weights of one mismatch sample")
    weights.add_argument("--sigma", type=float, required=True, help="unit sigma(I)/I as a fraction")
    weights.add_argument("--seed", type=int, required=True)
    weights.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "weights":
            if not 0 <= arguments.sigma < 1:
                raise ModelError(f"sigma {arguments.sigma} is not a fraction")
            write_weights(arguments.out, arguments.sigma, arguments.seed)
            return 0
        values = report(read_inputs(arguments.inputs), arguments.samples)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"figures of the Python model, {arguments.samples} mismatch samples")
    for name, value in values.items():
        print(f"model.{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
