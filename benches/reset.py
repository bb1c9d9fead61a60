#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic" / "pemwake_reset_tb.sv"
RTL = ROOT / "rtl" / "pemwake_logic.sv"
NETLIST = ROOT / "build" / "pemwake_logic.json"
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]


class BenchError(Exception):
    pass


def parse_log(text):
    counts = re.findall(r"^reset\.unknown_outputs = (\d+)\s*$", text, re.M)
    initial = re.findall(r"^reset: (\d+) unknown output bits before reset\s*$", text, re.M)
    if len(counts) != 1 or len(initial) != 1:
        raise BenchError("the testbench printed no single count")
    if int(initial[0]) == 0:
        raise BenchError("no output was unknown before reset")
    return int(counts[0])


def run(command, log, timeout):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work, name, sources, defines=()):
    binary = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(binary), str(BENCH), *map(str, sources)],
        work / f"{name}_compile.log", 300)
    output = run(["vvp", "-n", str(binary)], work / f"{name}.log", 300)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"reset, {name}: {line}", file=sys.stderr)
    return parse_log(output)


def main():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # gate level: the netlist that the transistor benches use, with the kit's cell models
    if not NETLIST.exists():
        raise BenchError(f"{NETLIST} is missing: run make logic")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    gates = work / "pemwake_logic_gates.v"
    run(["yosys", "-q", "-p", f"read_json {NETLIST}; write_verilog -noattr {gates}"],
        work / "netlist.log", 120)

    # the clock gates are kit cells in the RTL as well
    cells = [models / name for name in CELL_MODELS]
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    unknown = simulate(work, "rtl", [RTL] + cells, defines)
    unknown += simulate(work, "gates", [gates] + cells, defines)
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
