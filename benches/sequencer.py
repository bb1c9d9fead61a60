#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "benches/logic/pemwake_logic_tb.sv",
    "benches/logic/pemwake_dac.sv",
    "rtl/pemwake_logic.sv",
]
MODEL = ROOT / "model" / "pemwake_model.py"
# the clock gates are kit cells, simulated with the kit's functional models
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]

# the unit source sigma the array was sized for, and a fixed draw
UNIT_SIGMA = 0.017
SEED = 1

SEGMENTS = [f"t{i}" for i in range(15)] + ["b3", "b2", "b1", "b0"]
UNITS = [16] * 15 + [8, 4, 2, 1]


class BenchError(Exception):
    pass


def read_weights(text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != len(SEGMENTS):
        raise BenchError(f"weights: {len(rows)} lines, expected {len(SEGMENTS)}")
    weights = []
    for row, name, units in zip(rows, SEGMENTS, UNITS):
        if len(row) != 2 or row[0] != name:
            raise BenchError(f"weights: line '{' '.join(row)}', expected '{name} WEIGHT'")
        try:
            weight = float(row[1])
        except ValueError:
            raise BenchError(f"weights: {name} has no number") from None
        # a unit off by half its size is no mismatch draw but a broken file
        if not math.isfinite(weight) or abs(weight - units) > 0.5 * units:
            raise BenchError(f"weights: {name} = {row[1]}, nominal {units}")
        weights.append(weight)
    return weights


def parse_log(text):
    counts = re.findall(r"^sequencer\.failures = (\d+)\s*$", text, re.M)
    checks = re.findall(r"^sequencer: (\d+) checks\s*$", text, re.M)
    if len(counts) != 1 or len(checks) != 1:
        raise BenchError("the testbench printed no single failure count")
    if int(checks[0]) == 0:
        raise BenchError("the testbench made no check")
    return int(counts[0])


def write_weights(path):
    if not MODEL.is_file():
        raise BenchError(f"no model at {MODEL}")
    command = [sys.executable, str(MODEL), "weights", "--sigma", str(UNIT_SIGMA),
               "--seed", str(SEED), "--out", str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"model weights failed: {result.stderr.strip()}")


def run(command, log, timeout):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    weights = work / "weights.txt"
    write_weights(weights)
    read_weights(weights.read_text())

    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    binary = work / "sequencer.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary)]
        + [str(ROOT / name) for name in SOURCES] + [str(models / name) for name in CELL_MODELS],
        work / "compile.log", 300)
    output = run(["vvp", "-n", str(binary), f"+weights={weights}"], work / "sequencer.log", 600)

    failures = parse_log(output)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
