"""Figures of the Pemwake benches, from the data files their decks write.

    python3 benches/measure.py BENCH [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR. Each figure is printed as 'name = number'.
A missing or unreadable data file, or a record that does not show what the
figure needs, stops with an error and exit status 1.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimuli  # noqa: E402

CODES = 255


class MeasureError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two records")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name} (have {', '.join(data)})")
    return data[name]


def sample(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, value))


def average(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, value)
    return float(np.trapezoid(values, grid) / (stop - start))


def endpoint_error(codes, volts):
    """Full scale and the largest deviation from the line through codes 0 and 255, in LSB."""
    table = dict(zip(codes, volts))
    if 0 not in table or CODES not in table:
        raise MeasureError("the end-point codes 0 and 255 are both needed")
    lsb = (table[CODES] - table[0]) / CODES
    if lsb <= 0:
        raise MeasureError(f"output does not rise from code 0 to 255 (LSB {lsb:.3g} V)")
    errors = [abs((volt - table[0]) / lsb - code) for code, volt in table.items()]
    return table[CODES], max(errors)


def dnl_inl(volts):
    """Largest |DNL| and end-point |INL| of a full 256-code record, in LSB."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES + 1,):
        raise MeasureError(f"expected {CODES + 1} codes, got {volts.size}")
    lsb = (volts[-1] - volts[0]) / CODES
    if lsb <= 0:
        raise MeasureError(f"output does not rise from code 0 to 255 (LSB {lsb:.3g} V)")
    dnl = np.diff(volts) / lsb - 1.0
    inl = (volts - volts[0]) / lsb - np.arange(CODES + 1)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def crossing(time, value, level, falling, after):
    """First time after 'after' at which value crosses level in the given sense."""
    above = value > level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if above[index - 1] != above[index] and above[index - 1] == falling:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'falling' if falling else 'rising'} crossing of {level:.3g} after {after:.4g} s")


def settle_time(time, value, edge, final, band):
    """Time from edge to the last exit from final +- band. The output must have
    left the band after the edge, or the record shows no step at all."""
    after = time >= edge
    outside = np.abs(value - final) > band
    indices = np.nonzero(after & outside)[0]
    if indices.size == 0:
        raise MeasureError(f"the output never left +-{band:.3g} V of {final:.4g} V after {edge:.4g} s")
    last = indices[-1]
    if last + 1 >= len(time):
        raise MeasureError("the output is still outside the band at the end of the record")
    v0, v1 = value[last] - final, value[last + 1] - final
    target = math.copysign(band, v0)
    fraction = (v0 - target) / (v0 - v1) if v0 != v1 else 0.0
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    return float(exit_time - edge)


def integrated_noise(frequency, density, start, stop):
    """RMS over start..stop of an output noise density in V/sqrt(Hz), powers integrated."""
    if frequency[0] > start * 1.001 or frequency[-1] < stop * 0.999:
        raise MeasureError(f"noise record spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {start:.3g} to {stop:.3g}")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies do not rise")
    inside = (frequency >= start * 0.999) & (frequency <= stop * 1.001)
    return float(math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def clock_falls(data, vdd, times):
    """Falling edges of the clock pin nearest after each scheduled time."""
    time, clock = column(data, "time"), column(data, "v(clk)")
    return [crossing(time, clock, vdd / 2, True, at - 1e-9) for at in times]


def run_dir(argv):
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return Path(directory)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def bench_transfer(directory):
    data = load(directory / "transfer.dat")
    time, out = column(data, "time"), column(data, "v(out)")
    reads = stimuli.transfer().reads
    volts = [sample(time, out, at) for _, at in reads]
    full_scale, error = endpoint_error([code for code, _ in reads], volts)
    return {"full_scale_v": full_scale, "error_lsb": error}


def bench_step(directory):
    data = load(directory / "step.dat")
    time, out = column(data, "time"), column(data, "v(out)")
    edges = stimuli.step_edges()
    high = sample(time, out, edges["rise"][1])
    low = sample(time, out, edges["fall"][1])
    band = 0.5 * (high - low) / CODES
    if band <= 0:
        raise MeasureError("the step does not rise")
    vdd = supply()
    figures = {}
    for name, (scheduled, read) in edges.items():
        edge = clock_falls(data, vdd, [scheduled])[0]
        final = high if name == "rise" else low
        window = time <= read
        figures[f"settle_{name}_ns"] = settle_time(time[window], out[window], edge, final, band) * 1e9
    figures["settle_ns"] = max(figures["settle_rise_ns"], figures["settle_fall_ns"])
    return figures


def bench_wakeup(directory):
    data = load(directory / "wakeup.dat")
    time, out, pd = column(data, "time"), column(data, "v(out)"), column(data, "v(pd)")
    final, lsb = full_scale_final(time, out, stimuli.WAKE_FINAL)
    vdd = supply()
    figures = {}
    for (scheduled, settle_end), name in zip(stimuli.wake_windows(), stimuli.WAKE_SLEEPS):
        edge = crossing(time, pd, vdd / 2, True, scheduled - 1e-9)
        window = time <= settle_end
        key = "wakeup_" + name.replace(" ", "") + "_ns"
        figures[key] = settle_time(time[window], out[window], edge, final, 0.5 * lsb) * 1e9
    figures["wakeup_ns"] = max(figures.values())
    figures["final_v"] = final
    figures["drift_lsb"] = abs(sample(time, out, stimuli.WAKE_DRIFT_AT) - final) / lsb
    figures.update(filter_steps(data, vdd, lsb, stimuli.wake_edges()[-1]))
    return figures


def filter_steps(data, vdd, lsb, wake):
    """Steps on out after the last wake: where the filter is joined again (the held vbp meeting
    vbpd) and where its bypass is released, the wide switch first and then the narrow one."""
    time, out = column(data, "time"), column(data, "v(out)")
    joined = crossing(time, column(data, "v(xdut.xcore.xwake.join)"), vdd / 2, False, wake)
    wide = crossing(time, column(data, "v(xdut.xcore.wide)"), vdd / 2, True, joined)
    narrow = crossing(time, column(data, "v(xdut.xcore.narrow)"), vdd / 2, True, wide)
    if not joined < wide < narrow:
        raise MeasureError("the filter is not joined and released in order")
    before_join = sample(time, out, joined - 5e-9)
    before_release = sample(time, out, wide - 5e-9)
    released = sample(time, out, narrow + stimuli.WAKE_RELEASE_READ)
    return {"join_step_lsb": abs(before_release - before_join) / lsb,
            "bypass_step_lsb": abs(released - before_release) / lsb}


def bench_wakeup_mismatch(directory):
    data = load(directory / "wakeup_mismatch.dat")
    time, out, pd = column(data, "time"), column(data, "v(out)"), column(data, "v(pd)")
    final, lsb = full_scale_final(time, out, stimuli.MISMATCH_FINAL)
    vdd = supply()
    edge = crossing(time, pd, vdd / 2, True, stimuli.MISMATCH_SLEEP[1] - 1e-9)
    window_end = crossing(time, column(data, "v(xdut.xcore.boost)"), vdd / 2, True, edge)
    return {"wakeup_ns": settle_time(time, out, edge, final, 0.5 * lsb) * 1e9,
            "landing_error_lsb": abs(sample(time, out, window_end) - final) / lsb,
            "final_v": final}


def held_wakes(data, cases, read, vdd=None):
    """Error of out a read time after each wake against that case's own final value, and the
    wake-up time to 0.5 LSB, for cases of (name, scheduled wake, final window)."""
    time, out, pd = column(data, "time"), column(data, "v(o)"), column(data, "v(pd)")
    vdd = vdd or supply()
    figures = {}
    offsets = {}
    for name, scheduled, window in cases:
        edge = crossing(time, pd, vdd / 2, True, scheduled - 1e-9)
        final, lsb = full_scale_final(time, out, window)
        key = name.replace(" ", "_")
        figures[f"error_{key}_lsb"] = abs(sample(time, out, edge + read) - final) / lsb
        offsets[name] = (sample(time, out, edge + read) - final) / lsb
        inside = time <= window[1]
        figures[f"wakeup_{key}_ns"] = settle_time(time[inside], out[inside], edge, final, 0.5 * lsb) * 1e9
    figures["error_lsb"] = max(value for name, value in figures.items() if name.startswith("error_"))
    figures["wakeup_ns"] = max(value for name, value in figures.items() if name.startswith("wakeup_"))
    return figures, offsets


def bench_wakeup_drift(directory):
    return held_wakes(load(directory / "wakeup_drift.dat"), stimuli.drift_wakes(), stimuli.DRIFT_READ)[0]


def held_error_offsets(directory, vdd=None):
    """Held error in percent of iref against the signed output error a read time after the wake."""
    cases = stimuli.held_error_wakes()
    _, offsets = held_wakes(load(directory / "held_error.dat"), cases, stimuli.DRIFT_READ, vdd)
    return [(float(name.rstrip("%")), offsets[name]) for name, _, _ in cases]


def bench_held_error(directory):
    return {"error_lsb": max(abs(offset) for _, offset in held_error_offsets(directory))}


def bench_wakeup_supply(directory):
    return held_wakes(load(directory / "wakeup_supply.dat"), stimuli.supply_wakes(), stimuli.DRIFT_READ)[0]


def bench_wakeup_long(directory):
    """One wake after a long sleep, and the held vbp's drift from 10 us into the sleep to its end."""
    data = load(directory / "wakeup_long.dat")
    figures = held_wakes(data, stimuli.long_wakes(), stimuli.DRIFT_READ)[0]
    time, vbp = column(data, "time"), column(data, "v(vbp)")
    asleep, wake = stimuli.LONG_SLEEP
    figures["vbp_drift_mv"] = (sample(time, vbp, wake - 1e-9) - sample(time, vbp, asleep + 10e-6)) * 1e3
    return figures


def bench_poweron(directory):
    """Error of each copy against its own final value: 1 us after each supply ramp with pd low,
    and 200 ns after pd falls in the copy that powered on with pd high."""
    data = load(directory / "poweron.dat")
    time = column(data, "time")
    figures = {}
    for name, ramp in stimuli.POWERON_RAMPS.items():
        out = column(data, f"v(o_{name})")
        final, lsb = full_scale_final(time, out, stimuli.POWERON_FINAL)
        figures[f"error_{name}_lsb"] = abs(sample(time, out, ramp + stimuli.POWERON_READ) - final) / lsb
    figures["error_lsb"] = max(figures.values())

    out, pd = column(data, "v(o_pd_high)"), column(data, "v(pd_src)")
    final, lsb = full_scale_final(time, out, stimuli.POWERON_FINAL)
    if sample(time, out, stimuli.POWERON_PD_RELEASE - 10e-9) > 0.25 * final:
        raise MeasureError("poweron: the pd-high copy was already up before pd fell")
    edge = crossing(time, pd, supply() / 2, True, stimuli.POWERON_PD_RELEASE - 1e-9)
    figures["wake_error_lsb"] = abs(sample(time, out, edge + stimuli.POWERON_WAKE_READ) - final) / lsb
    figures["wakeup_ns"] = settle_time(time, out, edge, final, 0.5 * lsb) * 1e9
    return figures


def bench_line(directory):
    """Full scale at code 255 at the two supplies of a .dc sweep, in LSB of the mean full scale
    per volt of vdd."""
    data = load(directory / "line.dat")
    vdd, out = column(data, "v-sweep"), column(data, "v(o)")
    if len(vdd) != 2 or not vdd[1] > vdd[0]:
        raise MeasureError(f"line: expected a sweep of two rising supplies, got {list(vdd)}")
    if min(out) <= 0:
        raise MeasureError("line: no full-scale output")
    lsb = np.mean(out) / CODES
    slope = (out[1] - out[0]) / lsb / (vdd[1] - vdd[0])
    return {"full_scale_low_v": out[0], "full_scale_high_v": out[1], "slope_lsb_per_v": slope,
            "line_lsb_per_v": abs(slope)}


def bench_bias_hold(directory):
    """The bias alone after a 1 ms sleep: held-vbp error, vbp droop, and the time each node of the
    restarting reference chain takes to come within HOLD_BAND of its final current, against the
    moment the filter is joined again."""
    data = load(directory / "bias_hold.dat")
    time, pd, out = column(data, "time"), column(data, "v(pd)"), column(data, "v(o)")
    vdd = supply()
    asleep = crossing(time, pd, vdd / 2, False, stimuli.HOLD_SLEEP[0] - 1e-9)
    wake = crossing(time, pd, vdd / 2, True, stimuli.HOLD_SLEEP[1] - 1e-9)
    joined = crossing(time, column(data, "v(xwake.join)"), vdd / 2, False, wake)
    final, lsb = full_scale_final(time, out, stimuli.HOLD_FINAL)
    figures = {"hold_error_lsb": abs(sample(time, out, wake + stimuli.HOLD_READ) - final) / lsb}
    vbp = column(data, "v(vbp)")
    figures["vbp_droop_mv"] = (sample(time, vbp, wake - 1e-9) - sample(time, vbp, asleep + 10e-6)) * 1e3
    currents = {"nref": "@m.xbias.xmmir.msky130_fd_pr__pfet_01v8[id]",
                "ng": "@m.xbias.xmdsink.msky130_fd_pr__nfet_01v8[id]",
                "vbpd": "@m.xbias.xmdiode.msky130_fd_pr__pfet_01v8[id]"}
    window = time < joined
    for name, key in currents.items():
        current = np.abs(column(data, key))
        target = average(time, current, *stimuli.HOLD_FINAL)
        if target <= 0:
            raise MeasureError(f"no current in the {name} branch at the end of the record")
        settled = settle_time(time[window], current[window], wake, target, stimuli.HOLD_BAND * target)
        figures[f"settle_{name}_ns"] = settled * 1e9
    figures["join_ns"] = (joined - wake) * 1e9
    figures["margin_ns"] = figures["join_ns"] - max(figures[f"settle_{name}_ns"] for name in currents)
    return figures


def bench_power(directory):
    data = load(directory / "power.dat")
    current = -average(column(data, "time"), column(data, "i(vvdd)"), *stimuli.POWER_WINDOW)
    if current <= 0:
        raise MeasureError(f"supply current {current:.3g} A is not drawn from vdd")
    return {"active_mw": current * supply() * 1e3, "idd_active_ua": current * 1e6}


def bench_powerdown(directory):
    """Static current of the whole macro asleep, worst of its windows, plus the current that
    running clocks add to the clocked copy of the logic and drivers; the macro has no refresh."""
    data = load(directory / "powerdown.dat")
    time, current = column(data, "time"), -column(data, "i(vvdd)")
    figures = {}
    for name, window in stimuli.POWERDOWN_WINDOWS.items():
        figures["idd_" + name.replace(" ", "_").replace("-", "_") + "_ua"] = average(time, current, *window) * 1e6
    figures["idd_static_ua"] = max(figures.values())

    clocked = -column(data, "i(vvclock)")
    stopped = average(time, clocked, *stimuli.POWERDOWN_CLOCKS_STOPPED)
    running = average(time, clocked, *stimuli.POWERDOWN_CLOCK_WINDOW)
    figures["idd_clocked_stopped_ua"] = stopped * 1e6
    figures["idd_clocked_running_ua"] = running * 1e6
    figures["idd_clocks_ua"] = (running - stopped) * 1e6
    start, stop = stimuli.POWERDOWN_CLOCK_WINDOW
    inside = (time >= start) & (time <= stop)
    figures["dclk_asleep_max_v"] = float(np.max(column(data, "v(xclocked.dclk)")[inside]))
    figures["idd_ua"] = figures["idd_static_ua"] + figures["idd_clocks_ua"]
    return figures


def full_scale_final(time, out, window):
    """Final full-scale output, averaged over window, and the LSB it implies."""
    final = average(time, out, *window)
    if final <= 0:
        raise MeasureError("no full-scale output at the end of the record")
    return final, final / CODES


def bench_startup(directory):
    """Error of each run 1 us after its supply ramp ends, against its own final value; the row
    takes the worst of the three."""
    figures = {}
    for name, ramp in stimuli.STARTUP_RAMPS.items():
        data = load(directory / f"startup_{name}.dat")
        time, out = column(data, "time"), column(data, "v(out)")
        final, lsb = full_scale_final(time, out, [ramp + edge for edge in stimuli.STARTUP_FINAL])
        figures[f"error_{name}_lsb"] = abs(sample(time, out, ramp + stimuli.STARTUP_READ) - final) / lsb
    figures["error_lsb"] = max(figures.values())
    return figures


def first_wake(data, release, final_window):
    """The first wake after a power-on with pd high until release: the error LATE_WAKE_READ after
    pd falls and the wake-up time to 0.5 LSB, both against the final value at the end of the
    record, with that value and its LSB."""
    time, out = column(data, "time"), column(data, "v(out)")
    final, lsb = full_scale_final(time, out, final_window)
    if sample(time, out, release - 10e-9) > 0.25 * final:
        raise MeasureError("the output was already up before pd was released")
    edge = crossing(time, column(data, "v(pd)"), supply() / 2, True, release - 1e-9)
    return {"wake_error_lsb": abs(sample(time, out, edge + stimuli.LATE_WAKE_READ) - final) / lsb,
            "wakeup_ns": settle_time(time, out, edge, final, 0.5 * lsb) * 1e9,
            "final_v": final}, lsb


def bench_startup_late(directory):
    data = load(directory / "startup_late.dat")
    time, out = column(data, "time"), column(data, "v(out)")
    figures, lsb = first_wake(data, stimuli.LATE_RELEASE, stimuli.LATE_FINAL)
    filter_offset = sample(time, column(data, "v(xdut.xcore.vbp)"), stimuli.LATE_READ) - sample(
        time, column(data, "v(xdut.xcore.xbias.vbpd)"), stimuli.LATE_READ)
    figures["error_lsb"] = abs(sample(time, out, stimuli.LATE_READ) - figures["final_v"]) / lsb
    figures["filter_offset_uv"] = filter_offset * 1e6
    return figures


# the end of the power-on load is a race of a few ns, so the record must step finely across it
LOAD_END_STEP = 1e-9


def bench_first_sleep(directory):
    """The first wake after the power-on load has ended with pd high, read through the join and
    the bypass release to the end of the record."""
    data = load(directory / "first_sleep.dat")
    time = column(data, "time")
    release = stimuli.FIRST_SLEEP_RELEASE
    load_end = crossing(time, column(data, "v(xdut.xcore.xwake.fresh)"), supply() / 2, True, 2e-6)
    if load_end > release:
        raise MeasureError("the power-on load had not ended when pd was released")
    index = np.searchsorted(time, load_end)
    step = time[index] - time[index - 1]
    if step > LOAD_END_STEP:
        raise MeasureError(f"the record steps {step * 1e9:.3g} ns at once across the end of the power-on load")
    figures = first_wake(data, release, stimuli.FIRST_SLEEP_FINAL)[0]
    figures["load_end_us"] = load_end * 1e6
    return figures


def bench_linearity(directory):
    data = load(directory / "linearity.dat")
    time, out = column(data, "time"), column(data, "v(out)")
    reads = stimuli.linearity().reads
    if [code for code, _ in reads] != list(range(CODES + 1)):
        raise MeasureError("the schedule does not hold codes 0 to 255 in order")
    volts = [sample(time, out, at) for _, at in reads]
    dnl, inl = dnl_inl(volts)
    return {"dnl_lsb": dnl, "inl_lsb": inl, "full_scale_v": volts[-1]}


def bench_segments(directory):
    data = load(directory / "segments.dat")
    codes, out = column(data, "code"), column(data, "out")
    full_scale, error = endpoint_error([int(round(code)) for code in codes], out)
    return {"error_lsb": error, "full_scale_v": full_scale}


def bench_noise(directory):
    data = load(directory / "noise.dat")
    frequency = column(data, "frequency")
    density = column(data, "onoise_spectrum")
    return {"noise_uvrms": integrated_noise(frequency, density, 1e3, 1e9) * 1e6}


def step_errors(spans, lsb):
    """Largest |step / LSB - 1| over consecutive codes of each span, a list of (code, volts),
    with the pair of codes that set it."""
    if lsb <= 0:
        raise MeasureError(f"the pad does not rise from code 0 to 255 (LSB {lsb:.3g} V)")
    worst = (-1.0, None)
    for span in spans:
        if len(span) < 2:
            raise MeasureError("a span holds fewer than two codes")
        for (code, volts), (next_code, next_volts) in zip(span, span[1:]):
            if next_code != code + 1:
                raise MeasureError(f"codes {code} and {next_code} are not one step apart")
            error = abs((next_volts - volts) / lsb - 1.0)
            if error > worst[0]:
                worst = (error, (code, next_code))
    if worst[1] is None:
        raise MeasureError("no step to measure")
    return worst


def bench_testmode(directory):
    """Pad read before each falling edge of tck, where out is about to move. The LSB is the
    pad's own, (pad at 255 - pad at 0) / 255, from the second span and the second reset."""
    data = load(directory / "testmode.dat")
    time, pad, out, tck = (column(data, name) for name in ("time", "v(pad)", "v(out)", "v(tck)"))
    reads = stimuli.testmode_reads()
    vdd = supply()

    for code, at in [read for span in reads["spans"] for read in span] + [(0, reads["zero"])]:
        if sample(time, tck, at) < vdd / 2:
            raise MeasureError(f"tck is low at the read of code {code} ({at:.4g} s), so no falling edge follows it")
    if sample(time, tck, reads["first"]) > vdd / 2:
        raise MeasureError("tck is already high at the first read")

    figures = {}
    for name, node in (("", pad), ("out_", out)):
        spans = [[(code, sample(time, node, at)) for code, at in span] for span in reads["spans"]]
        full = [volts for span in spans for code, volts in span if code == CODES]
        if len(full) != 1:
            raise MeasureError("the spans must read code 255 exactly once")
        zero = sample(time, node, reads["zero"])
        lsb = (full[0] - zero) / CODES
        error, (code, next_code) = step_errors(spans, lsb)
        print(f"measure testmode: {name or 'pad_'}step_error_lsb {error:.4f} at {code} to {next_code}", file=sys.stderr)
        figures[name + "step_error_lsb"] = error
        if not name:
            figures["first_read_error_lsb"] = abs(sample(time, pad, reads["first"]) - full[0]) / lsb
            figures["lsb_mv"] = lsb * 1e3
            figures["full_scale_v"] = full[0]
    return figures


# test mux

MUX_NETLIST = Path(__file__).resolve().parents[1] / "circuit" / "pemwake_mux.spice"
MUX_PORTS = ["out", "pad", "tm", "vdd", "vss"]
MUX_PATH = "xdut.xcore.xmux"
# nets that leave the supply range by design; the rest switch between vss and vdd
MUX_BOOSTED = {"gate", "boosta", "boostb", "tub"}


def subckt_devices(path, name):
    """Instance name and terminal nets of every device in one subcircuit.
    Kit devices are x lines whose model name starts with sky130_fd_pr__. c lines
    are estimated wire and junction loads, not devices, and are passed over; any
    other element stops with an error, so that no device is left out of a figure."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no netlist {path}")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            if words[0] == "+":
                raise MeasureError(f"{path}: continuation lines are not read")
            lines.append(words)
    if not inside:
        raise MeasureError(f"{path}: no subcircuit {name}")
    devices = []
    for words in lines:
        kind = words[0][0].lower()
        if kind == "x":
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if not models or models[0] < 3:
                raise MeasureError(f"{path}: cannot read the terminals of {words[0]}")
            devices.append((words[0], words[1:models[0]]))
        elif kind == "c":
            continue
        else:
            raise MeasureError(f"{path}: element {words[0]} is of a kind the stress figure does not read")
    if not devices:
        raise MeasureError(f"{path}: subcircuit {name} holds no device")
    return ports, devices


def device_stress(data, devices, column_of):
    """Largest |V| between any two terminals of any device over the record,
    with the device and the terminal pair that set it."""
    worst = (-1.0, None, None)
    for device, nets in devices:
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                if nets[first] == nets[second]:
                    continue
                volts = np.max(np.abs(column(data, column_of(nets[first])) - column(data, column_of(nets[second]))))
                if volts > worst[0]:
                    worst = (float(volts), device, (nets[first], nets[second]))
    if worst[1] is None:
        raise MeasureError("no device has two distinct terminals")
    return worst


# out must really make the large swing whose fall the pump has to follow
STRESS_OUT_HIGH = 0.6
STRESS_OUT_LOW = 0.05


def bench_mux_stress(directory):
    data = load(directory / "mux_stress.dat")
    out = column(data, "v(out)")
    if np.max(out) < STRESS_OUT_HIGH or out[-1] > STRESS_OUT_LOW:
        raise MeasureError(f"out reached {np.max(out):.3f} V and ended at {out[-1]:.3f} V: "
                           "it did not step up to full scale and back to 0")
    ports, devices = subckt_devices(MUX_NETLIST, "pemwake_mux")
    if ports != MUX_PORTS:
        raise MeasureError(f"pemwake_mux ports are {' '.join(ports)}, the bench wires {' '.join(MUX_PORTS)}")

    def column_of(net):
        return f"v({net})" if net in MUX_PORTS else f"v({MUX_PATH}.{net})"

    boosted = [(name, nets) for name, nets in devices if set(nets) & MUX_BOOSTED]
    clocked = [(name, nets) for name, nets in devices if not set(nets) & MUX_BOOSTED]
    if not boosted or not clocked:
        raise MeasureError(f"expected devices both on and off the boosted nets {', '.join(sorted(MUX_BOOSTED))}")
    figures = {}
    for key, group in (("stress_v", devices), ("boosted_stress_v", boosted), ("clock_stress_v", clocked)):
        volts, device, pair = device_stress(data, group, column_of)
        print(f"measure mux_stress: {key} {volts:.4f} V across {pair[0]} and {pair[1]} of {device}", file=sys.stderr)
        figures[key] = volts
    figures["out_max_v"] = float(np.max(out))
    return figures


BENCHES = {name[len("bench_"):]: function for name, function in globals().items() if name.startswith("bench_")}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [RUN_DIR]", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](run_dir(argv[1:]))
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
