#!/usr/bin/env python3
"""Inputs of the Pemwake model from transistor runs at one corner, and the model's figures.

Exits non-zero when a run or a reading fails.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import pemwake_model as model  # noqa: E402
from measure import MeasureError, integrated_noise as direct_noise  # noqa: E402

UNITS = 255
MISMATCH_SEED = 1
LOW, HIGH = 1e3, 1e9
CAP_FREQUENCY = 10e6
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# sources behind the bias lines see their own filter, not the output pole
LINE_SOURCES = ("xcore.xbias.", "xreference.")

MOS_GENERATORS = {"id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
FLICKER = "1overf"

CORE = """
vvdd vdd 0 dc {vdd} ac 1
vvdrv vdrv 0 {vdd}
vvss vss 0 0

* code 128 through kit buffers; dclk low holds the driver latches transparent
vlow low 0 0
vhigh high 0 {vdd}
xbq0 low vss vss vdrv vdrv q0 sky130_fd_sc_hd__buf_2
xbq1 low vss vss vdrv vdrv q1 sky130_fd_sc_hd__buf_2
xbq2 low vss vss vdrv vdrv q2 sky130_fd_sc_hd__buf_2
xbq3 low vss vss vdrv vdrv q3 sky130_fd_sc_hd__buf_2
xbq4 low vss vss vdrv vdrv q4 sky130_fd_sc_hd__buf_2
xbq5 low vss vss vdrv vdrv q5 sky130_fd_sc_hd__buf_2
xbq6 low vss vss vdrv vdrv q6 sky130_fd_sc_hd__buf_2
xbq7 high vss vss vdrv vdrv q7 sky130_fd_sc_hd__buf_2
xbpd low vss vss vdrv vdrv pd sky130_fd_sc_hd__buf_2
xbtm low vss vss vdrv vdrv tm sky130_fd_sc_hd__buf_2
xbdclk low vss vss vdrv vdrv dclk sky130_fd_sc_hd__buf_2

xreference iref vss vdrv bench_iref
xcore vdd vss iref pd tm dclk q0 q1 q2 q3 q4 q5 q6 q7 out pad pemwake_core
xload out pad vss bench_load
"""

MISMATCH = """.control
op
{prints}
.endc
"""

# the probe carries no dc, so the .noise run sees the same circuit as the noise bench;
# vdd's ac source only names the .noise input and is off during the .ac
NOISE = """iprobe 0 out dc 0 ac 1
.control
alter @vvdd[acmag]=0
ac dec 10 1k 1g
set wr_singlescale
set wr_vecnames
let zre = real(v(out))
let zim = imag(v(out))
wrdata model_ac.dat zre zim
alter @vvdd[acmag]=1
alter @iprobe[acmag]=0
noise v(out) vvdd dec 20 1k 1g 1
setplot noise1
set filetype=binary
write model_noise.raw
.endc
"""


class BenchError(Exception):
    pass


# decks

def subckt(text, name):
    match = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*" % re.escape(name), text, re.S | re.M | re.I)
    return match.group(0) if match else None


def subckt_names(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_cells(netlist_text, decoder_text):
    """Kit cells the deck uses that the bench's netlist does not hold, from the kit's own SPICE."""
    wanted = set(re.findall(r"sky130_fd_sc_hd__\w+", decoder_text.lower())) | {"sky130_fd_sc_hd__buf_2"}
    missing = sorted(wanted - subckt_names(netlist_text))
    if not missing:
        return ""
    library = KIT_CELLS.read_text()
    blocks = []
    for name in missing:
        block = subckt(library, name)
        if block is None:
            raise BenchError(f"kit cell {name} is in neither the netlist nor {KIT_CELLS}")
        blocks.append(block)
    return "\n".join(blocks)


def deck_text(title, header, netlist, analysis, vdd):
    netlist_text = Path(netlist).read_text()
    logic = ROOT / "build" / "pemwake_logic.spice"
    if not logic.is_file():
        raise BenchError(f"no {logic}: run make logic first")
    decoder = subckt(logic.read_text(), "pemwake_decoder")
    core = subckt((ROOT / "circuit" / "pemwake_core.spice").read_text(), "pemwake_core")
    if decoder is None or core is None:
        raise BenchError("pemwake_decoder or pemwake_core is missing from its file")
    parts = [title, f".include {header}", f".include {netlist}", kit_cells(netlist_text, decoder),
             decoder, core, f".include {ROOT / 'benches' / 'fixture.spice'}",
             CORE.format(vdd=vdd), analysis, ".end", ""]
    return "\n".join(parts)


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text = Path(header).read_text()
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", text, re.M):
        raise BenchError(f"{header} does not set MC_MM_SWITCH")
    text = re.sub(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text = re.sub(r"^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text, flags=re.M)
    if f"seed={seed}" not in text:
        text += f".option seed={seed}\n"
    return text


def unit_sources(netlist_text):
    """Instance names of the 255 unit sources in pemwake_array: gate on vbp, one side on vdd."""
    block = subckt(netlist_text, "pemwake_array")
    if block is None:
        raise BenchError("the netlist holds no pemwake_array")
    names = []
    for line in block.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if fields[5].lower() == "sky130_fd_pr__pfet_01v8" and gate == "vbp" and (drain == "vdd") != (source == "vdd"):
            names.append(fields[0].lower())
    if len(names) != UNITS:
        raise BenchError(f"pemwake_array has {len(names)} unit sources on vbp, not {UNITS}")
    return names


def current_probe(name):
    return f"@m.xcore.xarray.{name}.msky130_fd_pr__pfet_01v8[id]"


# reading the runs

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (vector|command)|"
                   r"unable to open|undefined parameter|too (few|many) parameters|transient op", re.I | re.M)


def run(deck, directory):
    path = Path(directory) / deck[0]
    path.write_text(deck[1])
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=directory)
    log = done.stdout + done.stderr
    (Path(directory) / (path.stem + ".log")).write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {path.name}: {reason} (see {path.stem}.log)")
    return log


def unit_currents(log, names):
    """Each unit's drain current from the printed operating point, in A."""
    values = {}
    for match in re.finditer(r"^@m\.xcore\.xarray\.(\S+?)\.msky130_fd_pr__pfet_01v8\[id\]\s*=\s*(\S+)", log, re.M | re.I):
        try:
            values[match.group(1).lower()] = abs(float(match.group(2)))
        except ValueError:
            raise BenchError(f"unreadable current {match.group(0)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no current printed for {len(missing)} units, first {missing[0]}")
    currents = np.array([values[name] for name in names])
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchError("a unit current is zero or not finite")
    return currents


def relative_sigma(currents):
    return float(np.std(currents, ddof=1) / np.mean(currents))


def output_impedance(path, frequency=CAP_FREQUENCY):
    """Resistance and capacitance at out from the .ac of a unit current into it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no .ac record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][:3] != ["frequency", "zre", "zim"]:
        raise BenchError(f"{path} is not a frequency, zre, zim record")
    try:
        rows = np.array([[float(value) for value in line[:3]] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchError(f"{path}: values not finite or frequencies not rising")
    if not rows[0, 0] < frequency < rows[-1, 0]:
        raise BenchError(f"{path} does not span {frequency:.3g} Hz")
    admittance = 1.0 / (rows[:, 1] + 1j * rows[:, 2])
    resistance = 1.0 / admittance[0].real
    susceptance = np.interp(frequency, rows[:, 0], admittance.imag)
    capacitance = susceptance / (2 * math.pi * frequency)
    if resistance <= 0 or capacitance <= 0:
        raise BenchError(f"{path}: output resistance {resistance:.4g} or capacitance {capacitance:.4g} not positive")
    return resistance, capacitance


def read_raw(path):
    """Names and real values of an ngspice raw file, binary or ascii, one row a point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no raw file {path}")
    data = path.read_bytes()
    binary = data.find(b"Binary:\n")
    ascii_values = data.find(b"Values:\n")
    marker = binary if binary >= 0 else ascii_values
    if marker < 0:
        raise BenchError(f"{path} has no Binary: or Values: section")
    head = data[:marker].decode(errors="replace").splitlines()
    try:
        flags = next(line for line in head if line.startswith("Flags:")).split(":", 1)[1].split()
        count = int(next(line for line in head if line.startswith("No. Variables:")).split(":", 1)[1])
        points = int(next(line for line in head if line.startswith("No. Points:")).split(":", 1)[1])
        start = head.index("Variables:") + 1
        names = [head[start + index].split("\t")[2] for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: unreadable header") from None
    if "real" not in flags:
        raise BenchError(f"{path} is not real data")
    if binary >= 0:
        body = data[binary + len(b"Binary:\n"):]
        if len(body) < 8 * count * points:
            raise BenchError(f"{path}: {len(body)} bytes for {count} variables at {points} points")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        tokens = data[ascii_values + len(b"Values:\n"):].decode(errors="replace").split()
        if len(tokens) != points * (count + 1):
            raise BenchError(f"{path}: {len(tokens)} values for {count} variables at {points} points")
        try:
            values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise BenchError(f"{path}: unreadable number") from None
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: a value is not finite")
    return names, values


def generator(name):
    """(device, flicker) of one noise generator's vector, or None for a total."""
    if name.startswith("onoise."):
        parts = name[len("onoise."):].split(".")
        if len(parts) < 3 or parts[-1] not in MOS_GENERATORS:
            return None
        path = parts[1:-1]
        if len(path) > 1 and path[-1].startswith(parts[0]):
            path = path[:-1]
        return ".".join(path), parts[-1] == FLICKER
    match = re.fullmatch(r"onoise_(.+)_(thermal|1overf)", name)
    if match:
        path = match.group(1).split(".")
        if len(path) > 2 and path[0] == "r":
            path = path[1:-1]
        return ".".join(path), match.group(2) == FLICKER
    return None


def noise_sources(names, values, low=LOW):
    """Per device: its white and flicker density at out, and the pole of a line source.

    white: the largest white density^2. flicker: the flicker density^2 at low times low,
    with the source's pole taken out. pole: for a line source, the highest frequency at
    which its white density^2 is still half the largest. Also returns the frequency and
    the output spectrum, and checks that the generators add up to it.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise BenchError("the noise record has no frequency or onoise_spectrum")
    frequency = values[:, names.index("frequency")]
    total = values[:, names.index("onoise_spectrum")]
    if abs(frequency[0] - low) > 1e-3 * low:
        raise BenchError(f"the noise record starts at {frequency[0]:.4g} Hz, not {low:.4g} Hz")
    devices = {}
    for index, name in enumerate(names):
        found = generator(name)
        if found is None:
            continue
        device, flicker = found
        entry = devices.setdefault(device, [np.zeros_like(frequency), np.zeros_like(frequency)])
        entry[1 if flicker else 0] += values[:, index] ** 2
    if not devices:
        raise BenchError("the noise record holds no per-device generators")
    summed = sum(white + flicker for white, flicker in devices.values())
    if np.max(np.abs(summed - total ** 2) / total ** 2) > 0.01:
        raise BenchError("the per-device generators do not add up to the output spectrum")

    sources = []
    for device, (white, flicker) in sorted(devices.items()):
        pole = None
        if device.startswith(LINE_SOURCES):
            shape = white if white.max() > 0 else flicker * frequency
            pole = corner(frequency, shape)
        at_low = 1 + (low / pole) ** 2 if pole else 1.0
        sources.append({"name": device, "white": float(white.max()),
                        "flicker": float(flicker[0] * low * at_low), "pole": pole,
                        "measured": float(np.trapezoid(white + flicker, frequency))})
    return sources, frequency, total


def corner(frequency, shape):
    """Highest frequency at which shape is still half its largest value, interpolated."""
    if shape.max() <= 0:
        return float(frequency[-1])
    half = shape.max() / 2
    last = np.nonzero(shape >= half)[0][-1]
    if last + 1 >= len(frequency):
        return float(frequency[-1])
    upper, lower = shape[last + 1], shape[last]
    fraction = (lower - half) / (lower - upper)
    return float(math.exp(math.log(frequency[last]) + fraction * math.log(frequency[last + 1] / frequency[last])))


def write_inputs(path, corner_name, resistance, capacitance, currents, sigma, transistor, sources):
    lines = [f"corner {corner_name}", f"load_ohm {resistance:.6g}", f"cout_f {capacitance:.6g}",
             f"unit_current_a {np.mean(currents):.6g}", f"unit_sigma {sigma:.6g}",
             f"transistor_noise_v {transistor:.6g}"]
    for source in sources:
        pole = "out" if source["pole"] is None else f"{source['pole']:.6g}"
        lines.append(f"source {source['name']} {source['white']:.6g} {source['flicker']:.6g} {pole}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_budget(path, sources, out_pole):
    """Each source's share by the model and by the direct integral of its own .noise density, in uV."""
    rows = sorted(sources, key=lambda source: -source["measured"])
    lines = ["# source, model uVrms, transistor uVrms (1 kHz to 1 GHz)"]
    for source in rows:
        share = model.source_noise(source, out_pole)
        lines.append(f"{source['name']} {math.sqrt(share) * 1e6:.4g} {math.sqrt(source['measured']) * 1e6:.4g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    directory = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not directory:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    corner_name = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = int(os.environ.get("SIGNOFF_SEED") or MISMATCH_SEED)

    units = unit_sources(Path(netlist).read_text())
    mismatch = Path(directory) / "model_mismatch_header.spice"
    mismatch.write_text(mismatch_header(header, seed))
    prints = "\n".join(f"print {current_probe(name)}" for name in units)
    log = run(("model_op.sp", deck_text("Pemwake model: unit currents under mismatch, code 128", mismatch,
                                        netlist, MISMATCH.format(prints=prints), vdd)), directory)
    currents = unit_currents(log, units)
    sigma = relative_sigma(currents)

    run(("model_noise.sp", deck_text("Pemwake model: output impedance and noise sources, code 128", header,
                                     netlist, NOISE, vdd)), directory)
    resistance, capacitance = output_impedance(Path(directory) / "model_ac.dat")
    names, values = read_raw(Path(directory) / "model_noise.raw")
    sources, frequency, total = noise_sources(names, values)
    try:
        transistor = direct_noise(frequency, total, LOW, HIGH)
    except MeasureError as error:
        raise BenchError(str(error)) from None

    inputs_path = Path(directory) / "model_inputs.txt"
    write_inputs(inputs_path, corner_name, resistance, capacitance, currents, sigma, transistor, sources)
    inputs = model.read_inputs(inputs_path)
    figures = model.report(inputs)
    write_budget(Path(directory) / "model_budget.txt", sources, model.output_pole(inputs["load_ohm"], inputs["cout_f"]))

    print(f"transistor_noise_uvrms = {transistor * 1e6:.6g}")
    print(f"transistor_load_ohm = {resistance:.6g}")
    print(f"transistor_cout_pf = {capacitance * 1e12:.6g}")
    print(f"the figures below come from the Python model ({model.SAMPLES} mismatch samples), "
          f"its unit sigma from one transistor sample at seed {seed}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
