"""Datasheet plots of Pemwake from one sign-off run's bench data.

    python3 scripts/datasheet_plots.py [RUN_DIR] [--out DIR]

RUN_DIR is the spec folder of a run (default build/signoff/pemwake/spec), whose
benches leave their data in RUN_DIR/BENCH/CORNER/. The plots go to DIR (default
doc/). The array layout plot is doc/pemwake_array.png, which `make datasheet`
renders with layout/render_png.py before this script runs; it is only checked here.
A missing data file stops with exit status 1.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimuli  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SIZE = (8, 5)
DPI = 100
LAYOUT_PNG = ROOT / "doc" / "pemwake_array.png"


class PlotError(Exception):
    pass


def read(path, log):
    if not path.is_file():
        raise PlotError(f"no file {path}")
    log.append(path)
    return measure.load(path)


def netlists(run, row):
    """What the run simulated for a row (schematic or extracted), from values.csv."""
    path = run / "values.csv"
    if not path.is_file():
        raise PlotError(f"no file {path}")
    with path.open(newline="") as handle:
        kinds = {line["netlist"] for line in csv.DictReader(handle) if line["row"] == row}
    if not kinds:
        raise PlotError(f"{path} has no row {row}")
    # the run names the whole netlist; the array in it is the extracted layout
    return ", ".join("schematic blocks, extracted array" if kind == "schematic" else kind for kind in sorted(kinds))


def model_yield(run, log):
    """The model's DNL yield (figure model.dnl_yield_pct) and its sample count, from the model
    bench's own output. The model bench is a command bench, and signoff keeps what it printed
    in command.log."""
    for path in sorted(run.glob("model/*/command.log")):
        text = path.read_text()
        found = re.search(r"^dnl_yield_pct = (\S+)$", text, re.MULTILINE)
        samples = re.search(r"\((\d+) mismatch samples\)", text)
        if found and samples:
            log.append(path)
            return float(found.group(1)), int(samples.group(1))
    raise PlotError(f"no dnl_yield_pct and sample count in a model/*/command.log under {run}")


def save(figure, out, name, log):
    path = out / name
    source = log[-1].parent.parent.parent if log else out
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py",
                                            "Description": f"generated from the run in {source}"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return path


def linearity(run, out, log):
    reads = stimuli.linearity().reads
    samples = {}
    for folder in sorted(run.glob("linearity/tt_sample_*")):
        data = read(folder / "linearity.dat", log)
        time, volts = measure.column(data, "time"), measure.column(data, "v(out)")
        samples[folder.name] = np.array([measure.sample(time, volts, at) for _, at in reads])
    if not samples:
        raise PlotError(f"no linearity samples at tt under {run / 'linearity'}")

    # the sample with the largest |DNL| is shown
    name = max(samples, key=lambda key: measure.dnl_inl(samples[key])[0])
    volts = samples[name]
    lsb = (volts[-1] - volts[0]) / measure.CODES
    dnl = np.diff(volts) / lsb - 1.0
    inl = (volts - volts[0]) / lsb - np.arange(measure.CODES + 1)
    number = name.rsplit("_", 1)[-1]
    dnl_yield, model_samples = model_yield(run, log)
    yield_text = f"model DNL yield {dnl_yield:.1f}% (the model, {model_samples:,} samples)"

    figure, axes = plt.subplots(1, 3, figsize=SIZE)
    codes = np.arange(measure.CODES + 1)
    axes[0].plot(codes, volts, lw=1)
    axes[0].set(xlabel="code", ylabel="out (V)", title="transfer")
    axes[1].step(codes[1:], dnl, where="mid", lw=0.8)
    axes[1].axhline(0.5, color="r", lw=0.6, ls="--")
    axes[1].axhline(-0.5, color="r", lw=0.6, ls="--")
    axes[1].set(xlabel="code", ylabel="DNL (LSB)", title=f"DNL, worst {np.max(np.abs(dnl)):.3f}")
    axes[2].plot(codes, inl, lw=0.8)
    axes[2].axhline(1.0, color="r", lw=0.6, ls="--")
    axes[2].axhline(-1.0, color="r", lw=0.6, ls="--")
    axes[2].set(xlabel="code", ylabel="INL (LSB)", title=f"INL, worst {np.max(np.abs(inl)):.3f}")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"linearity bench, tt, mismatch sample {number} of {len(samples)} (largest |DNL|), "
                    f"{netlists(run, 'dnl')}\n{yield_text}", fontsize=10)
    figure.tight_layout()
    return save(figure, out, "pemwake_linearity.png", log)


def wakeup(run, out, log):
    edge = stimuli.wake_edges()[0]
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        data = read(run / "wakeup" / corner / "wakeup.dat", log)
        time, volts = measure.column(data, "time"), measure.column(data, "v(out)")
        final, lsb = measure.full_scale_final(time, volts, stimuli.WAKE_FINAL)
        window = (time >= edge - 20e-9) & (time <= edge + 400e-9)
        since = (time[window] - edge) * 1e9
        axes[0].plot(since, volts[window], lw=1, label=corner)
        axes[1].plot(since, (volts[window] - final) / lsb, lw=1, label=corner)
    axes[0].set(xlabel="time after pd falls (ns)", ylabel="out (V)", title="out at code 255")
    axes[1].axhspan(-0.5, 0.5, color="g", alpha=0.15, label="±0.5 LSB")
    axes[1].axvline(200, color="r", lw=0.6, ls="--")
    axes[1].set(xlabel="time after pd falls (ns)", ylabel="error (LSB)", ylim=(-4, 4),
                title="error from the final value")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"wakeup bench, every corner, wake after a 1 ms sleep, {netlists(run, 'wakeup')}", fontsize=10)
    figure.tight_layout()
    return save(figure, out, "pemwake_wakeup.png", log)


def held_error(run, out, log):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, vdd in (("tt", 1.8), ("ss_hot", 1.62)):
        path = run / "held_error" / corner
        read(path / "held_error.dat", log)
        points = sorted(measure.held_error_offsets(path, vdd))
        axis.plot([held for held, _ in points], [error for _, error in points], "o-", lw=1, ms=3, label=corner)
    axis.axhspan(-0.5, 0.5, color="g", alpha=0.15, label="±0.5 LSB")
    axis.set(xlabel="held error, iref step during the sleep (%)", ylabel="error 200 ns after pd falls (LSB)",
             title="held_error bench: pemwake_bias with a lumped 255-unit load, code 255")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, out, "pemwake_held_error.png", log)


def step(run, out, log):
    edges = stimuli.step_edges()
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        data = read(run / "step" / corner / "step.dat", log)
        time, volts = measure.column(data, "time"), measure.column(data, "v(out)")
        high = measure.sample(time, volts, edges["rise"][1])
        low = measure.sample(time, volts, edges["fall"][1])
        lsb = (high - low) / measure.CODES
        for axis, (name, (edge, _)), final in zip(axes, edges.items(), (high, low)):
            window = (time >= edge - 2e-9) & (time <= edge + 30e-9)
            axis.plot((time[window] - edge) * 1e9, (volts[window] - final) / lsb, lw=1, label=corner)
    for axis, name in zip(axes, ("rising, 0 to 255", "falling, 255 to 0")):
        axis.axhspan(-0.5, 0.5, color="g", alpha=0.15, label="±0.5 LSB")
        axis.axvline(25, color="r", lw=0.6, ls="--")
        axis.set(xlabel="time after the clock edge (ns)", ylabel="error (LSB)", ylim=(-6, 6), title=name)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"step bench, every corner, full-scale step at 40 MHz, {netlists(run, 'settling')}", fontsize=10)
    figure.tight_layout()
    return save(figure, out, "pemwake_step.png", log)


def noise(run, out, log):
    folders = sorted(run.glob("noise/tt*"))
    if not folders:
        raise PlotError(f"no noise runs under {run / 'noise'}")
    figure, axis = plt.subplots(figsize=SIZE)
    for folder in folders:
        data = read(folder / "noise.dat", log)
        frequency, density = measure.column(data, "frequency"), measure.column(data, "onoise_spectrum")
        total = measure.integrated_noise(frequency, density, 1e3, 1e9)
        label = folder.name.replace("_temp_", ", ") + f" C, {total * 1e6:.0f} µVrms 1 kHz to 1 GHz"
        axis.loglog(frequency, density * 1e9, lw=1, label=label)
    axis.set(xlabel="frequency (Hz)", ylabel="output noise (nV/√Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title(f"noise bench, mid-scale, .noise at tt, {netlists(run, 'noise')}", fontsize=10)
    figure.tight_layout()
    return save(figure, out, "pemwake_noise.png", log)


# plots of a signoff run's spec folder; held_error reads a signoff sim folder of its own bench,
# which no row of the run needs
PLOTS = {"linearity": linearity, "wakeup": wakeup, "step": step, "noise": noise, "held_error": held_error}
RUN_PLOTS = ["linearity", "wakeup", "step", "noise"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "pemwake" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), help="draw these plots alone")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    print(f"run folder {run}")
    log = []
    try:
        if not run.is_dir():
            raise PlotError(f"no run folder {run}")
        if not LAYOUT_PNG.is_file():
            raise PlotError(f"no layout plot {LAYOUT_PNG}: make doc/pemwake_array.png renders it")
        out.mkdir(parents=True, exist_ok=True)
        for name in arguments.only or RUN_PLOTS:
            PLOTS[name](run, out, log)
    except (PlotError, measure.MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    finally:
        for path in log:
            print(f"read {path}")
    print(f"layout plot {LAYOUT_PNG} checked, rendered by layout/render_png.py")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
