#!/usr/bin/env python3
"""Phase margin of every feedback loop of pemwake_bias, normal and boost state.

Each loop is broken in a run-time copy of the cell: one gate terminal is moved
to a probe node and Middlebrook's double injection (voltage, then current) is
applied there in two .ac runs. Prints each loop's margin and
phase_margin_deg, the smallest. Exits non-zero if any run or measure fails.
"""

import os
import re
import subprocess
import sys

CELL = "pemwake_bias"
WAKE = "pemwake_wake"
CONTROLS = "halt halt_n sleep awake iso wide narrow park boost boost_n late_n"
FIXTURE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fixture.spice")

# loop name: (devices whose gate moves to the probe, node on the driving side)
LOOPS = {
    "vbp_diode": (["xmdiode"], "vbpd"),
    "reference_diode": (["xmref"], "nref"),
    "sink_diode": (["xmsink"], "ng"),
    "vbc_diode": (["xmcasc"], "vbc"),
    "vbcd_diode": (["xmcascd"], "vbcd"),
    "vbc_reference": (["xmvdiode"], "nvc"),
}
BOOST_LOOPS = dict(LOOPS, vbc_diode=(["xmcasc", "xmcascb"], "vbc"))

BENCH = """* bench around {name}
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vref 0 {vdd}
vpd pd 0 0
xreference iref vss vref bench_iref
xwake vdd vss pd {controls} {wake}
xdut vdd vss iref vbp vbc {controls} probe_a probe_b {name}
xsource s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=255 mult=255 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode o vbc s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=255 mult=255 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload o vss vss sky130_fd_pr__res_high_po w=5.73 l=30
vprobe probe_a probe_b dc 0 ac 1
iprobe 0 probe_b dc 0 ac 0
.control
set num_threads=1
ac dec 20 1k 10G
let tv = -v(probe_a)/v(probe_b)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1k 10G
let ti = -i(vprobe)/(1+i(vprobe))
let loopgain = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let gain_db = db(loopgain)
let margin = 180+180/pi*cph(loopgain)
meas ac unity_hz when gain_db=0 fall=1
meas ac pm_{name} find margin when gain_db=0 fall=1
print gain_db[0]
.endc
.end
"""


def cell_text(paths, cell):
    for path in paths:
        text = open(path).read()
        match = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*" % cell, text, re.S | re.M | re.I)
        if match:
            return match.group(0)
    raise SystemExit(f"loop: no .subckt {cell} in {paths}")


def broken_copy(text, name, devices, driver, boost):
    lines = text.splitlines()
    ports = lines[0].split()[2:]
    extra = ["probe_b"] if driver in ports else [driver, "probe_b"]
    lines[0] = " ".join([".subckt", name] + ports + extra)
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0] in devices:
            fields[2] = "probe_b"
            moved += 1
        lines[index] = " ".join(fields)
    if moved != len(devices):
        raise SystemExit(f"loop: {name} moved {moved} of {devices}")
    return "\n".join(lines), ports


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    if not header or not netlist:
        raise SystemExit("loop: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = cell_text([netlist], CELL)
    wake = cell_text([netlist], WAKE)
    # the vbc boost timer held in reset with the controller awake: the window state
    held = re.sub(r"^(xnt1\s+\S+\s+)\S+", r"\1vdd", wake, flags=re.M)
    if held == wake:
        raise SystemExit("loop: no xnt1 in pemwake_wake")
    held = held.replace(f".subckt {WAKE}", f".subckt {WAKE}_boost", 1).replace(f".ends {WAKE}", f".ends {WAKE}_boost")
    margins = {}
    for boost, loops in ((False, LOOPS), (True, BOOST_LOOPS)):
        for loop, (devices, driver) in loops.items():
            name = f"{loop}_{'boost' if boost else 'normal'}"
            copy, ports = broken_copy(text, name, devices, driver, boost)
            bench = BENCH
            if driver in ports:
                bench = bench.replace("{controls} probe_a probe_b", "{controls} probe_b").replace("probe_a", driver)
            deck = os.path.join(workdir, f"loop_{name}.sp")
            with open(deck, "w") as handle:
                handle.write(f"loop {name}\n.include {header}\n.include {netlist}\n.include {FIXTURE}\n{copy}\n{held}\n")
                handle.write(bench.format(name=name, vdd=vdd, controls=CONTROLS, wake=f"{WAKE}_boost" if boost else WAKE))
            run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=workdir)
            found = re.search(r"^pm_%s\s*=\s*(\S+)" % re.escape(name), run.stdout, re.M | re.I)
            if run.returncode != 0 or not found:
                sys.stdout.write(run.stdout[-2000:] + run.stderr[-2000:])
                raise SystemExit(f"loop: {name} failed")
            # cph unwraps the phase from 1 kHz, so a loop can come out a whole turn away
            margins[name] = (float(found.group(1)) + 180.0) % 360.0 - 180.0
            print(f"pm_{name}_deg = {margins[name]:.2f}")
    print(f"phase_margin_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    main()
