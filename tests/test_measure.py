import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimuli  # noqa: E402



def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# end-point error

def test_endpoint_error_finds_the_bump():
    codes = [0, 15, 16, 128, 255]
    lsb = 3e-3
    volts = [0.01 + code * lsb for code in codes]
    volts[3] += 0.3 * lsb
    full_scale, error = measure.endpoint_error(codes, volts)
    assert full_scale == pytest.approx(0.01 + 255 * lsb)
    assert error == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("order", [(0.2, -0.4), (-0.4, 0.2), (0.4, -0.2), (-0.2, 0.4)])
def test_endpoint_error_takes_the_worst_in_either_order(order):
    codes = [0, 31, 32, 255]
    lsb = 3e-3
    volts = [code * lsb for code in codes]
    volts[1] += order[0] * lsb
    volts[2] += order[1] * lsb
    assert measure.endpoint_error(codes, volts)[1] == pytest.approx(0.4, abs=1e-9)


def test_endpoint_error_needs_both_ends():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_error([1, 255], [0.003, 0.8])


def test_endpoint_error_rejects_a_falling_output():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_error([0, 255], [0.8, 0.0])


# dnl and inl

def test_dnl_inl_known_answer():
    lsb = 3.1e-3
    volts = np.arange(256) * lsb
    volts[128:] += 0.4 * lsb
    volts[-1] = 255 * lsb + 0.4 * lsb
    dnl, inl = measure.dnl_inl(volts)
    # the measured LSB is 255.4/255 of the drawn one
    assert dnl == pytest.approx(1.4 * 255 / 255.4 - 1, rel=1e-9)
    assert inl == pytest.approx(128.4 * 255 / 255.4 - 128, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3)])
def test_dnl_takes_the_worst_step_in_either_order(first, second):
    lsb = 1e-3
    steps = np.full(255, lsb)
    steps[40] += first * lsb
    steps[41] -= first * lsb
    steps[200] += second * lsb
    steps[201] -= second * lsb
    volts = np.concatenate(([0.0], np.cumsum(steps)))
    dnl, _ = measure.dnl_inl(volts)
    assert dnl == pytest.approx(0.45, rel=1e-6)


def test_dnl_inl_needs_every_code():
    with pytest.raises(measure.MeasureError):
        measure.dnl_inl(np.arange(255) * 1e-3)


# settling

def test_settle_time_of_an_exponential():
    tau = 2e-9
    time = np.linspace(0, 60e-9, 60001)
    edge = 10e-9
    value = np.where(time < edge, 0.0, 0.8 * (1 - np.exp(-(time - edge) / tau)))
    band = 0.5 * 0.8 / 255
    expected = tau * math.log(0.8 / band)
    assert measure.settle_time(time, value, edge, 0.8, band) == pytest.approx(expected, rel=1e-3)


def test_settle_time_of_a_falling_exponential():
    tau = 3e-9
    time = np.linspace(0, 80e-9, 80001)
    edge = 5e-9
    value = np.where(time < edge, 0.8, 0.8 * np.exp(-(time - edge) / tau))
    band = 1.5e-3
    expected = tau * math.log(0.8 / band)
    assert measure.settle_time(time, value, edge, 0.0, band) == pytest.approx(expected, rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 100e-9, 10001)
    value = np.full_like(time, 0.8)
    value[time < 20e-9] = 0.0
    value[(time > 60e-9) & (time < 61e-9)] = 0.81
    assert measure.settle_time(time, value, 10e-9, 0.8, 1e-3) == pytest.approx(51e-9, abs=0.02e-9)


def test_settle_time_rejects_a_record_with_no_step():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(time, 0.8), 10e-9, 0.8, 1e-3)


def test_settle_time_rejects_a_record_that_ends_outside():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.where(time < 10e-9, 0.8, 0.0), 10e-9, 0.8, 1e-3)


def test_crossing_sense():
    time = np.linspace(0, 4, 401)
    value = np.sin(np.pi * time / 2)
    assert measure.crossing(time, value, 0.0, True, 0.5) == pytest.approx(2.0, abs=1e-6)
    assert measure.crossing(time, value, -0.5, False, 2.0) == pytest.approx(4 - 1 / 3, abs=1e-3)
    assert measure.crossing(time, value, 0.5, False, 0.0) == pytest.approx(1 / 3, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 2.0, False, 0.0)


# averages and noise

def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_average_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0.5, 1.5)


def test_integrated_white_noise():
    frequency = np.logspace(3, 9, 121)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * math.sqrt(1e9 - 1e3)
    assert measure.integrated_noise(frequency, density, 1e3, 1e9) == pytest.approx(expected, rel=1e-6)


def test_integrated_single_pole_noise():
    # kT/C of a 1 pF node through 1 kohm: the band to 1 GHz holds most of it
    kt = 1.380649e-23 * 300.0
    resistance, capacitance = 1e3, 1e-12
    frequency = np.logspace(3, 9, 6001)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * kt * resistance) / np.sqrt(1 + (frequency / pole) ** 2)
    full = math.sqrt(kt / capacitance)
    above = 4 * kt * resistance * pole * (math.pi / 2 - math.atan(1e9 / pole))
    expected = math.sqrt(full ** 2 - above)
    assert measure.integrated_noise(frequency, density, 1e3, 1e9) == pytest.approx(expected, rel=2e-3)


def test_integrated_noise_needs_the_whole_band():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency, np.ones_like(frequency), 1e3, 1e9)


# data files and whole benches

def test_load_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(out)\n0 0.1\n1e-9 nan?\n2e-9 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(out)\n0 0.1 0.2\n1e-9 0.2 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(short)


def staircase(schedule, volts_of_code, points=40001):
    time = np.linspace(0, schedule.stop, points)
    out = np.zeros_like(time)
    hold = schedule.reads[1][1] - schedule.reads[0][1]
    for code, at in schedule.reads:
        out[time >= at - hold + 1e-9] = volts_of_code(code)
    return time, out


def test_linearity_bench_on_a_bowed_record(tmp_path):
    lsb = 3.1e-3

    def bowed(code):
        share = code / 255
        return lsb * (code + 2.0 * share * (1 - share))

    time, out = staircase(stimuli.linearity(), bowed)
    write(tmp_path / "linearity.dat", ["time", "v(out)"], zip(time, out))
    figures = measure.bench_linearity(tmp_path)
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=2e-5)
    assert figures["dnl_lsb"] == pytest.approx(2 / 255, rel=1e-2)


def test_linearity_bench_rejects_a_short_record(tmp_path):
    time, out = staircase(stimuli.linearity(), lambda code: code * 1e-3)
    keep = time < 0.6 * time[-1]
    write(tmp_path / "linearity.dat", ["time", "v(out)"], zip(time[keep], out[keep]))
    with pytest.raises(measure.MeasureError):
        measure.bench_linearity(tmp_path)


def test_transfer_bench_on_a_synthetic_record(tmp_path):
    lsb = 3.1e-3
    reads = stimuli.transfer().reads
    time = np.linspace(0, stimuli.transfer().stop, 20001)
    out = np.zeros_like(time)
    for code, at in reads:
        out[time >= at - 30e-9] = code * lsb + (0.3 * lsb if code == 127 else 0.0)
    write(tmp_path / "transfer.dat", ["time", "v(out)", "v(clk)"], zip(time, out, np.zeros_like(time)))
    figures = measure.bench_transfer(tmp_path)
    assert figures["full_scale_v"] == pytest.approx(255 * lsb)
    assert figures["error_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["transfer"]) == 1
    assert measure.main(["nonsense"]) == 2


def test_stimuli_reads_follow_the_code_list():
    reads = stimuli.transfer().reads
    assert [code for code, _ in reads] == stimuli.TRANSFER_CODES
    times = [at for _, at in reads]
    assert all(later - earlier == pytest.approx(stimuli.TRANSFER_PERIOD) for earlier, later in zip(times, times[1:]))


def late_record(path, out):
    time = np.concatenate((np.linspace(0, 14e-6, 14001), np.linspace(14.1e-6, stimuli.LATE_STOP, 50)))
    out = out(time)
    pd = np.where(time < stimuli.LATE_RELEASE, 1.8, 0.0)
    vbp = np.full_like(time, 0.5)
    write(path / "startup_late.dat", ["time", "v(out)", "v(pd)", "v(xdut.xcore.vbp)", "v(xdut.xcore.vbc)",
                                      "v(xdut.xcore.xbias.vbpd)"], zip(time, out, pd, vbp, vbp, vbp - 2e-6))


def test_startup_late_known_answer_and_early_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    lsb = 0.8 / 255
    # up 120 ns after pd falls, then 0.3 LSB high until 1 ms
    late_record(tmp_path, lambda time: np.where(time < stimuli.LATE_RELEASE + 120e-9, 0.0,
                                                0.8 + 0.3 * lsb * (time < 1e-3)))
    figures = measure.bench_startup_late(tmp_path)
    assert figures["error_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["wake_error_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["wakeup_ns"] == pytest.approx(120, abs=1.5)
    assert figures["filter_offset_uv"] == pytest.approx(2.0, rel=1e-3)
    late_record(tmp_path, lambda time: np.full_like(time, 0.8))
    with pytest.raises(measure.MeasureError):
        measure.bench_startup_late(tmp_path)


def first_sleep_record(path, out, load_end=150e-6, step=0.1e-9):
    release = stimuli.FIRST_SLEEP_RELEASE
    time = np.unique(np.concatenate((np.linspace(0, release + 3e-6, 2001),
                                     np.arange(load_end - 5e-9, load_end + 5e-9, step),
                                     np.linspace(release - 10e-9, release + 3e-6, 30101),
                                     np.linspace(release + 3e-6, stimuli.FIRST_SLEEP_STOP, 50))))
    fresh = np.where((time > 1e-6) & (time < load_end), 1.8, 0.0)
    pd = np.where(time < release, 1.8, 0.0)
    write(path / "first_sleep.dat", ["time", "v(out)", "v(pd)", "v(xdut.xcore.xwake.fresh)"],
          zip(time, out(time), pd, fresh))


def test_first_sleep_reads_the_wake_through_the_join(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    release, lsb = stimuli.FIRST_SLEEP_RELEASE, 0.8 / 255
    # up 50 ns after pd falls, 0.3 LSB low, then 0.7 LSB low from 1.9 to 2.1 us, then right
    def out(time):
        after = time - release
        dip = (after > 1.9e-6) & (after < 2.1e-6)
        return np.where(after < 50e-9, 0.0, 0.8 - 0.3 * lsb * (after < 2.1e-6) - 0.4 * lsb * dip)
    first_sleep_record(tmp_path, out)
    figures = measure.bench_first_sleep(tmp_path)
    assert figures["wakeup_ns"] == pytest.approx(2100, abs=1)
    assert figures["wake_error_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["load_end_us"] == pytest.approx(150, abs=0.01)
    assert figures["final_v"] == pytest.approx(0.8)


def test_first_sleep_fails_on_a_coarse_or_late_load_end(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    out = lambda time: np.where(time < stimuli.FIRST_SLEEP_RELEASE + 50e-9, 0.0, 0.8)
    first_sleep_record(tmp_path, out, step=0.5e-9)
    assert measure.bench_first_sleep(tmp_path)["wakeup_ns"] == pytest.approx(50, abs=0.5)
    first_sleep_record(tmp_path, out, step=2e-9)
    with pytest.raises(measure.MeasureError, match="steps"):
        measure.bench_first_sleep(tmp_path)
    first_sleep_record(tmp_path, out, load_end=201.5e-6)
    with pytest.raises(measure.MeasureError, match="had not ended"):
        measure.bench_first_sleep(tmp_path)
    (tmp_path / "first_sleep.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_first_sleep(tmp_path)


def test_startup_reads_each_run_one_us_after_its_ramp(tmp_path):
    lsb = 0.8 / 255
    for (name, ramp), error in zip(stimuli.STARTUP_RAMPS.items(), (0.1, 0.7, 0.3)):
        time = np.unique(np.concatenate([np.linspace(0, ramp + 10e-6, 20001),
                                         np.linspace(0, ramp + stimuli.STARTUP_TAIL, 2001)]))
        # error lsb high from the ramp's end for 1.5 us, then settled
        late = (time >= ramp) & (time < ramp + 1.5e-6)
        out = np.where(time < ramp, 0.0, 0.8 + error * lsb * late)
        write(tmp_path / f"startup_{name}.dat", ["time", "v(out)"], zip(time, out))
    figures = measure.bench_startup(tmp_path)
    assert figures["error_ramp_1us_lsb"] == pytest.approx(0.1, rel=1e-3)
    assert figures["error_ramp_100us_lsb"] == pytest.approx(0.7, rel=1e-3)
    assert figures["error_ramp_10ms_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["error_lsb"] == pytest.approx(0.7, rel=1e-3)
    (tmp_path / "startup_ramp_10ms.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(tmp_path)


def test_startup_deck_runs_every_ramp_of_the_schedule_long_enough():
    # the deck's control block spells out each run, so it is read against the schedule
    scale = {"u": 1e-6, "m": 1e-3}
    number = lambda text: float(text[:-1]) * scale[text[-1]]
    lines = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    ramp = number(next(line for line in lines if line.startswith(".param ramp=")).split("=")[1])
    runs = []
    for line in lines:
        if line.startswith("alterparam ramp="):
            ramp = number(line.split("=")[1])
        elif line.startswith("tran "):
            stop = number(line.split()[2])
        elif line.startswith("wrdata "):
            runs.append((line.split()[1], ramp, stop))
    assert [(name, ramp) for name, ramp, _ in runs] == [
        (f"startup_{name}.dat", pytest.approx(ramp)) for name, ramp in stimuli.STARTUP_RAMPS.items()]
    assert all(stop >= ramp + stimuli.STARTUP_TAIL for _, ramp, stop in runs)


def test_a_later_event_at_the_same_time_replaces_the_first():
    pwl = stimuli.startup_late().pwl("pd")
    assert pwl.startswith("vpd_src pd_src 0 pwl(0.000n {vdd} 11000.000n {vdd} 11000.100n 0")


# test mux stress

STRESS_NETLIST = """.subckt pemwake_mux out pad tm vdd vss
* comment
xpass out gate pad vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpump gate tm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwire gate vss 3f
xinv tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pemwake_mux
"""


def stress_record(path, gate, extra=None):
    time = np.linspace(0, 1e-6, 11)
    out = np.array([0, 0, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0, 0, 0])
    columns = {"time": time, "v(out)": out, "v(pad)": 0.98 * out,
               "v(tm)": np.full(11, 1.8), "v(vdd)": np.full(11, 1.8), "v(vss)": np.zeros(11),
               "v(xdut.xcore.xmux.gate)": gate, "v(xdut.xcore.xmux.tmb)": np.zeros(11)}
    columns.update(extra or {})
    write(path, list(columns), np.column_stack(list(columns.values())))


def test_subckt_devices_reads_terminals(tmp_path):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(STRESS_NETLIST)
    ports, devices = measure.subckt_devices(netlist, "pemwake_mux")
    assert ports == ["out", "pad", "tm", "vdd", "vss"]
    assert devices == [("xpass", ["out", "gate", "pad", "vss"]), ("xpump", ["gate", "tm"]),
                       ("xinv", ["tmb", "tm", "vss", "vss"])]


@pytest.mark.parametrize("element", ["rbad gate vss 1k", "xsub gate vss some_cell", "+ w=1"])
def test_subckt_devices_rejects_what_it_cannot_read(tmp_path, element):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(STRESS_NETLIST.replace("* comment", element))
    with pytest.raises(measure.MeasureError):
        measure.subckt_devices(netlist, "pemwake_mux")


def test_subckt_devices_needs_the_subckt(tmp_path):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(STRESS_NETLIST)
    with pytest.raises(measure.MeasureError):
        measure.subckt_devices(netlist, "pemwake_other")
    with pytest.raises(measure.MeasureError):
        measure.subckt_devices(tmp_path / "missing.spice", "pemwake_mux")


def test_mux_stress_known_answer(tmp_path, monkeypatch):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(STRESS_NETLIST)
    monkeypatch.setattr(measure, "MUX_NETLIST", netlist)
    gate = np.full(11, 1.9)
    gate[4] = 2.1
    stress_record(tmp_path / "mux_stress.dat", gate)
    figures = measure.bench_mux_stress(tmp_path)
    # gate to vss of xpass, 2.1 V, beats gate to tm (0.3 V), out to vss and the inverter's 1.8 V
    assert figures["stress_v"] == pytest.approx(2.1, abs=1e-9)
    assert figures["boosted_stress_v"] == pytest.approx(2.1, abs=1e-9)
    # the inverter sees tm against tmb and vss, and touches no boosted net
    assert figures["clock_stress_v"] == pytest.approx(1.8, abs=1e-9)
    assert figures["out_max_v"] == pytest.approx(0.8, abs=1e-9)


def test_mux_stress_counts_clock_overshoot(tmp_path, monkeypatch):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(STRESS_NETLIST)
    monkeypatch.setattr(measure, "MUX_NETLIST", netlist)
    tmb = np.zeros(11)
    tmb[5] = -0.4
    stress_record(tmp_path / "mux_stress.dat", np.full(11, 1.9), {"v(xdut.xcore.xmux.tmb)": tmb})
    figures = measure.bench_mux_stress(tmp_path)
    # tmb 0.4 V below vss puts 2.2 V between tm and tmb of the inverter
    assert figures["stress_v"] == pytest.approx(2.2, abs=1e-9)
    assert figures["clock_stress_v"] == pytest.approx(2.2, abs=1e-9)
    assert figures["boosted_stress_v"] == pytest.approx(1.9, abs=1e-9)


@pytest.mark.parametrize("low, high", [(-1.3, 2.0), (-2.5, 1.2)])
def test_mux_stress_takes_the_worst_sign_in_either_order(tmp_path, monkeypatch, low, high):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(STRESS_NETLIST)
    monkeypatch.setattr(measure, "MUX_NETLIST", netlist)
    gate = np.full(11, 1.0)
    gate[2], gate[7] = low, high
    stress_record(tmp_path / "mux_stress.dat", gate)
    # gate below tm (1.8 V) by 1.8 - low, or above vss by high
    expected = max(1.8 - low, high, abs(low))
    assert measure.bench_mux_stress(tmp_path)["stress_v"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("out", [np.full(11, 0.02), np.full(11, 0.8)])
def test_mux_stress_fails_when_out_does_not_step_up_and_back(tmp_path, monkeypatch, out):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(STRESS_NETLIST)
    monkeypatch.setattr(measure, "MUX_NETLIST", netlist)
    stress_record(tmp_path / "mux_stress.dat", np.full(11, 1.9), {"v(out)": out})
    with pytest.raises(measure.MeasureError):
        measure.bench_mux_stress(tmp_path)


def test_mux_stress_fails_on_a_missing_node(tmp_path, monkeypatch):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(STRESS_NETLIST.replace("xpump gate tm", "xpump boost tm"))
    monkeypatch.setattr(measure, "MUX_NETLIST", netlist)
    stress_record(tmp_path / "mux_stress.dat", np.full(11, 1.9))
    with pytest.raises(measure.MeasureError):
        measure.bench_mux_stress(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.bench_mux_stress(tmp_path / "empty")


# wake-up with a held vbp

VDD = 1.8


def logic(time, rises, falls=None):
    """A 0/VDD signal that rises at rises and falls at falls, with 0.1 ns edges."""
    level = np.clip((time - rises) / 0.1e-9, 0, 1)
    if falls is not None:
        level = level * (1 - np.clip((time - falls) / 0.1e-9, 0, 1))
    return VDD * level


def mismatch_record(tmp_path, excess, tau, window):
    wake = stimuli.MISMATCH_SLEEP[1]
    time = np.unique(np.concatenate((np.linspace(0, stimuli.MISMATCH_STOP, 2001),
                                     wake + np.linspace(0, 1e-6, 20001))))
    final = 0.8
    out = np.where(time < wake, 0.0, final + excess * np.exp(-(time - wake) / tau))
    out[time < stimuli.MISMATCH_SLEEP[0]] = final
    pd = logic(time, stimuli.MISMATCH_SLEEP[0], wake)
    boost = logic(time, wake, wake + window)
    write(tmp_path / "wakeup_mismatch.dat", ["time", "v(out)", "v(pd)", "v(xdut.xcore.boost)"],
          zip(time, out, pd, boost))
    return final / 255


def test_wakeup_mismatch_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    tau, window = 20e-9, 40e-9
    lsb = mismatch_record(tmp_path, 0.01, tau, window)
    figures = measure.bench_wakeup_mismatch(tmp_path)
    assert figures["wakeup_ns"] == pytest.approx(tau * math.log(0.01 / (0.5 * lsb)) * 1e9, abs=0.2)
    assert figures["landing_error_lsb"] == pytest.approx(0.01 * math.exp(-window / tau) / lsb, rel=1e-2)
    assert figures["final_v"] == pytest.approx(0.8, rel=1e-6)


def test_wakeup_mismatch_needs_the_window_signal(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    mismatch_record(tmp_path, 0.01, 20e-9, 40e-9)
    data = measure.load(tmp_path / "wakeup_mismatch.dat")
    write(tmp_path / "wakeup_mismatch.dat", ["time", "v(out)", "v(pd)"],
          zip(data["time"], data["v(out)"], data["v(pd)"]))
    with pytest.raises(measure.MeasureError):
        measure.bench_wakeup_mismatch(tmp_path)


def hold_record(tmp_path, taus, held, join_after=1.5e-6, slope=0.0):
    asleep, wake = stimuli.HOLD_SLEEP
    time = np.unique(np.concatenate((np.linspace(0, stimuli.HOLD_STOP, 4001),
                                     asleep + np.linspace(0, 20e-6, 2001),
                                     wake + np.linspace(-2e-6, 5e-6, 70001))))
    joined = wake + join_after
    final = 0.8
    out = np.where(time < asleep, final, 0.0)
    out = np.where(time >= wake, final + held * (time < joined), out)
    vbp = np.where((time >= asleep) & (time < wake), 0.59 + slope * (time - asleep), 0.556)
    names = ["time", "v(o)", "v(pd)", "v(vbp)", "v(vbc)", "v(xwake.join)"]
    columns = [time, out, logic(time, asleep, wake), vbp, np.full_like(time, 0.45),
               logic(time, joined) * (time > wake)]
    for key, tau, target in zip(["@m.xbias.xmmir.msky130_fd_pr__pfet_01v8[id]",
                                 "@m.xbias.xmdsink.msky130_fd_pr__nfet_01v8[id]",
                                 "@m.xbias.xmdiode.msky130_fd_pr__pfet_01v8[id]"], taus, [20e-6, -130e-6, -130e-6]):
        current = np.where(time < asleep, target, 0.0)
        current = np.where(time >= wake, target * (1 - np.exp(-np.maximum(time - wake, 0) / tau)), current)
        names.append(key)
        columns.append(current)
    write(tmp_path / "bias_hold.dat", names, zip(*columns))
    return final / 255


@pytest.mark.parametrize("taus", [(100e-9, 60e-9, 40e-9), (40e-9, 60e-9, 100e-9)])
def test_bias_hold_known_answer_in_either_order(tmp_path, monkeypatch, taus):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lsb = hold_record(tmp_path, taus, held=0.3 * 0.8 / 255, slope=-0.2)
    figures = measure.bench_bias_hold(tmp_path)
    settles = [tau * math.log(1 / stimuli.HOLD_BAND) * 1e9 for tau in taus]
    assert figures["settle_nref_ns"] == pytest.approx(settles[0], abs=0.5)
    assert figures["settle_vbpd_ns"] == pytest.approx(settles[2], abs=0.5)
    assert figures["join_ns"] == pytest.approx(1500, abs=0.5)
    assert figures["margin_ns"] == pytest.approx(1500 - max(settles), abs=1)
    assert figures["hold_error_lsb"] == pytest.approx(0.3, rel=1e-3)
    droop = -0.2 * (stimuli.HOLD_SLEEP[1] - 1e-9 - stimuli.HOLD_SLEEP[0] - 10e-6) * 1e3
    assert figures["vbp_droop_mv"] == pytest.approx(droop, rel=1e-3)
    assert lsb > 0
    assert figures["margin_ns"] < 1500 - min(settles)


def test_bias_hold_fails_when_a_branch_is_still_settling_at_the_join(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    hold_record(tmp_path, (100e-9, 600e-9, 40e-9), held=0.0, join_after=1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_bias_hold(tmp_path)


def test_filter_steps_known_answer_and_order():
    time = np.linspace(0, 10e-6, 100001)
    lsb = 0.8 / 255
    joined, wide, narrow = 2e-6, 2.3e-6, 2.6e-6
    out = 0.8 + 0.2 * lsb * (time < joined) - 0.05 * lsb * (time > wide)
    data = {"time": time, "v(out)": out, "v(xdut.xcore.xwake.join)": logic(time, joined),
            "v(xdut.xcore.wide)": logic(time, 0, wide), "v(xdut.xcore.narrow)": logic(time, 0, narrow)}
    stimuli_read = stimuli.WAKE_RELEASE_READ
    try:
        stimuli.WAKE_RELEASE_READ = 1e-6
        steps = measure.filter_steps(data, VDD, lsb, 1e-6)
        assert steps["join_step_lsb"] == pytest.approx(0.2, rel=1e-6)
        assert steps["bypass_step_lsb"] == pytest.approx(0.05, rel=1e-6)
        data["v(xdut.xcore.narrow)"] = logic(time, 0, 2.1e-6)
        with pytest.raises(measure.MeasureError):
            measure.filter_steps(data, VDD, lsb, 1e-6)
    finally:
        stimuli.WAKE_RELEASE_READ = stimuli_read


# test mode

def schedule_level(schedule, pin, at):
    """Logic level of a bench input at time at, from the schedule's events."""
    level = None
    for time, value in sorted(schedule.events[pin], key=lambda event: event[0]):
        if time <= at:
            level = value
    return level


def record_testmode(tmp_path, volts_of_code, first_offset=0.0, invert_tck=False, stop=None):
    schedule = stimuli.testmode()
    stop = schedule.stop if stop is None else stop
    time = np.linspace(0, stop, int(stop / 0.05e-9) + 1)
    pad = np.zeros_like(time)
    for code, at in schedule.reads:
        pad[time >= at - 400e-9] = volts_of_code(code)
    first = stimuli.testmode_reads()["first"]
    pad[(time >= first - 400e-9) & (time <= first + 1e-9)] += first_offset
    edges = sorted(schedule.events["tck"], key=lambda event: event[0])
    tck = VDD * np.array([level for _, level in edges])[np.searchsorted([at for at, _ in edges], time, "right") - 1]
    if invert_tck:
        tck = VDD - tck
    write(tmp_path / "testmode.dat", ["time", "v(out)", "v(pad)", "v(tck)"], zip(time, pad, pad, tck))


def test_testmode_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lsb = 3.1e-3
    record_testmode(tmp_path, lambda code: lsb * (code + 0.4 * (code >= 128)), first_offset=0.2 * lsb)
    figures = measure.bench_testmode(tmp_path)
    measured = lsb * 255.4 / 255
    assert figures["lsb_mv"] == pytest.approx(measured * 1e3, rel=1e-6)
    assert figures["step_error_lsb"] == pytest.approx(1.4 * 255 / 255.4 - 1, rel=1e-4)
    assert figures["out_step_error_lsb"] == pytest.approx(figures["step_error_lsb"], rel=1e-9)
    assert figures["first_read_error_lsb"] == pytest.approx(0.2 * lsb / measured, rel=1e-4)
    assert figures["full_scale_v"] == pytest.approx(lsb * 255.4, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.2, -0.35), (-0.35, 0.2)])
def test_testmode_takes_the_worst_step_in_either_span(tmp_path, monkeypatch, low, high):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lsb = 3.1e-3
    bumps = {127: low, 253: high}
    record_testmode(tmp_path, lambda code: lsb * (code + bumps.get(code, 0.0)))
    assert measure.bench_testmode(tmp_path)["step_error_lsb"] == pytest.approx(0.35, abs=1e-6)


def test_testmode_counts_a_falling_step(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lsb = 3.1e-3
    record_testmode(tmp_path, lambda code: lsb * (254 - code if 125 <= code < 130 else code))
    assert measure.bench_testmode(tmp_path)["step_error_lsb"] == pytest.approx(2.0, abs=1e-6)


def test_testmode_rejects_reads_after_the_falling_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    record_testmode(tmp_path, lambda code: 3.1e-3 * code, invert_tck=True)
    with pytest.raises(measure.MeasureError):
        measure.bench_testmode(tmp_path)


def test_testmode_fails_on_a_short_or_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasureError):
        measure.bench_testmode(tmp_path)
    last = stimuli.testmode_reads()["spans"][-1][-1][1]
    record_testmode(tmp_path, lambda code: 3.1e-3 * code, stop=last - 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.bench_testmode(tmp_path)
    record_testmode(tmp_path, lambda code: 3.1e-3 * code)
    data = measure.load(tmp_path / "testmode.dat")
    write(tmp_path / "testmode.dat", ["time", "v(out)", "v(pad)"], zip(data["time"], data["v(out)"], data["v(pad)"]))
    with pytest.raises(measure.MeasureError):
        measure.bench_testmode(tmp_path)


def test_step_errors_needs_consecutive_codes():
    with pytest.raises(measure.MeasureError):
        measure.step_errors([[(125, 0.39), (127, 0.3962)]], 3.1e-3)
    with pytest.raises(measure.MeasureError):
        measure.step_errors([[(125, 0.39), (126, 0.3931)]], -3.1e-3)


def test_testmode_schedule_steps_across_the_carry():
    schedule = stimuli.testmode()
    reads = stimuli.testmode_reads()
    assert [[code for code, _ in span] for span in reads["spans"]] == [list(range(125, 130)), list(range(251, 256))]
    falls = [at for at, level in schedule.events["tck"] if level == 0 and at > 0]
    rises = [at for at, level in schedule.events["tck"] if level == 1]
    for _, at in [read for span in reads["spans"] for read in span] + [(0, reads["zero"])]:
        assert any(fall - at == pytest.approx(0.5e-9) for fall in falls)
    assert reads["first"] < min(rises)
    assert schedule_level(schedule, "tm", reads["first"]) == 1
    for span, start in zip(reads["spans"], stimuli.TESTMODE_SPANS):
        load = max(rise for rise in rises if rise < span[0][1] - stimuli.TESTMODE_PERIOD)
        code = sum(schedule_level(schedule, f"c{bit}", load) << bit for bit in range(8))
        assert code == start
        assert schedule_level(schedule, "rst", load) == 1
        resets = [at for at, level in schedule.events["rst"] if level == 0 and at < load]
        assert resets and all(schedule_level(schedule, "tck", at) == 0 for at in resets)


# held-error wakes on the bias alone

def drift_record(path, cases, excesses, tau, stop, name):
    """out falls to 0 in each sleep and comes back within 5 ns to a final value of its own, off
    by excess (a fraction of that final) decaying with tau."""
    wakes = [wake for _, wake, _ in cases]
    time = np.unique(np.concatenate([np.linspace(0, stop, 20001)] +
                                    [wake + np.linspace(-1e-6, 6e-6, 70001) for wake in wakes]))
    out = np.full_like(time, 0.8)
    pd = np.zeros_like(time)
    for (_, wake, _), (asleep, _, _, _, _), excess, final in zip(cases, stimuli.DRIFT_CASES * 8, excesses,
                                                                 [0.8, 0.824, 0.8, 0.824] * 8):
        sleeping = (time >= wake - 2e-6) & (time < wake)
        out[sleeping] = 0.0
        pd = np.maximum(pd, logic(time, wake - 2e-6, wake))
        after = time >= wake
        since = time[after] - wake
        out[after] = final * (1 + excess * np.exp(-since / tau) - np.exp(-since / 5e-9))
    write(path / name, ["time", "v(o)", "v(pd)", "v(vbp)"], zip(time, out, pd, np.full_like(time, 0.55)))


@pytest.mark.parametrize("excesses", [(0.01, -0.03, 0.002, 0.0), (0.002, 0.0, -0.03, 0.01)])
def test_wakeup_drift_reads_the_worst_case(tmp_path, monkeypatch, excesses):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    tau = 40e-9
    drift_record(tmp_path, stimuli.drift_wakes(), excesses, tau, stimuli.DRIFT_STOP, "wakeup_drift.dat")
    figures = measure.bench_wakeup_drift(tmp_path)
    expected = 0.03 * math.exp(-stimuli.DRIFT_READ / tau) * 255
    assert figures["error_lsb"] == pytest.approx(expected, rel=3e-3)
    assert figures["wakeup_ns"] == pytest.approx(tau * math.log(0.03 * 255 / 0.5) * 1e9, abs=0.5)


def test_held_error_keeps_the_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    cases = stimuli.held_error_wakes()
    excesses = [0.01 * (-1) ** index for index in range(len(cases))]
    drift_record(tmp_path, cases, excesses, 40e-9, stimuli.HELD_STOP, "held_error.dat")
    offsets = measure.held_error_offsets(tmp_path)
    assert offsets[0][0] == pytest.approx(0.2, abs=1e-9)
    assert offsets[0][1] > 0 > offsets[1][1]
    assert abs(offsets[0][1]) == pytest.approx(0.01 * math.exp(-5) * 255, rel=3e-3)


def test_wakeup_long_drift_and_missing_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    asleep, wake = stimuli.LONG_SLEEP
    time = np.unique(np.concatenate((np.linspace(0, stimuli.LONG_STOP, 2001), asleep + np.linspace(0, 20e-6, 201),
                                     wake + np.linspace(-1e-6, 6e-6, 70001))))
    out = np.where((time >= asleep) & (time < wake), 0.0, 0.8)
    vbp = 0.55 + np.clip(time - asleep, 0, wake - asleep) * 2e-3
    write(tmp_path / "wakeup_long.dat", ["time", "v(o)", "v(pd)", "v(vbp)"],
          zip(time, out, logic(time, asleep, wake), vbp))
    figures = measure.bench_wakeup_long(tmp_path)
    assert figures["vbp_drift_mv"] == pytest.approx(2.0 * (wake - asleep - 10e-6 - 1e-9), rel=1e-3)
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    write(tmp_path / "wakeup_long.dat", ["time", "v(o)", "v(pd)"], zip(time, out, logic(time, asleep, wake)))
    with pytest.raises(measure.MeasureError):
        measure.bench_wakeup_long(tmp_path)


# power-down current with clocks running

def powerdown_record(path, static, stopped, running, columns=None):
    time = np.linspace(0, stimuli.POWERDOWN_STOP, round(stimuli.POWERDOWN_STOP / 1e-9) + 1)
    vdd = np.full_like(time, -static[0])
    for (start, stop), value in zip(stimuli.POWERDOWN_WINDOWS.values(), static):
        # each plateau overlaps its window by 2 ns, so no window edge falls on a step
        vdd[(time >= start - 2e-9) & (time <= stop + 2e-9)] = -value
    clocked = np.where(time < stimuli.POWERDOWN_CLOCKS_START, -stopped, -running)
    names = ["time", "i(vvdd)", "i(vvclock)", "v(out)", "v(pd)", "v(xclocked.dclk)"]
    values = [time, vdd, clocked, np.zeros_like(time), np.ones_like(time), np.full_like(time, 0.01)]
    keep = [index for index, name in enumerate(names) if columns is None or name in columns]
    write(path / "powerdown.dat", [names[index] for index in keep], zip(*[values[index] for index in keep]))


@pytest.mark.parametrize("static", [(1e-6, 2e-6, 3e-6), (3e-6, 2e-6, 1e-6)])
def test_powerdown_adds_the_clock_current_to_the_worst_static_window(tmp_path, static):
    powerdown_record(tmp_path, static, 0.5e-6, 0.8e-6)
    figures = measure.bench_powerdown(tmp_path)
    assert figures["idd_static_ua"] == pytest.approx(3.0, rel=1e-6)
    assert figures["idd_clocks_ua"] == pytest.approx(0.3, rel=1e-2)
    assert figures["idd_ua"] == pytest.approx(3.3, rel=1e-3)
    assert figures["dclk_asleep_max_v"] == pytest.approx(0.01)


def test_powerdown_fails_without_the_clocked_copy(tmp_path):
    powerdown_record(tmp_path, (1e-6, 1e-6, 1e-6), 0.5e-6, 0.8e-6,
                     columns=["time", "i(vvdd)", "v(out)", "v(pd)", "v(xclocked.dclk)"])
    with pytest.raises(measure.MeasureError):
        measure.bench_powerdown(tmp_path)


# full scale against supply

@pytest.mark.parametrize("low, high, slope", [(0.80, 0.81, 8.80), (0.81, 0.80, -8.80)])
def test_line_known_answer_keeps_the_sign(tmp_path, low, high, slope):
    write(tmp_path / "line.dat", ["v-sweep", "v(o)"], [(1.62, low), (1.98, high)])
    figures = measure.bench_line(tmp_path)
    lsb = (low + high) / 2 / 255
    assert figures["slope_lsb_per_v"] == pytest.approx((high - low) / lsb / 0.36, rel=1e-9)
    assert figures["slope_lsb_per_v"] == pytest.approx(slope, rel=1e-2)
    assert figures["line_lsb_per_v"] == pytest.approx(abs(slope), rel=1e-2)


@pytest.mark.parametrize("rows", [[(1.62, 0.8)], [(1.62, 0.8), (1.8, 0.8), (1.98, 0.8)],
                                  [(1.98, 0.8), (1.62, 0.81)], [(1.62, 0.0), (1.98, 0.0)]])
def test_line_rejects_a_short_long_reversed_or_empty_sweep(tmp_path, rows):
    write(tmp_path / "line.dat", ["v-sweep", "v(o)"], rows)
    with pytest.raises(measure.MeasureError):
        measure.bench_line(tmp_path)


# power-on of the bias alone

def poweron_record(path, offsets, wake_offset, early=False):
    time = np.unique(np.concatenate((np.linspace(0, 2e-3, 200001), np.linspace(2e-3, stimuli.POWERON_STOP, 10501))))
    lsb = 0.8 / 255
    columns = {}
    for (name, ramp), offset in zip(stimuli.POWERON_RAMPS.items(), offsets):
        columns[f"v(o_{name})"] = np.where(time < ramp + 2e-6, 0.8 + offset * lsb, 0.8)
    release = stimuli.POWERON_PD_RELEASE
    woken = np.where(time < release + 300e-9, 0.8 + wake_offset * lsb, 0.8)
    columns["v(o_pd_high)"] = np.where((time < release) & (not early), 0.0, woken)
    columns["v(pd_src)"] = np.where(time < release, 1.8, 0.0)
    write(path / "poweron.dat", ["time"] + list(columns), zip(time, *columns.values()))


@pytest.mark.parametrize("offsets", [(0.2, -3.0, 1.0), (3.0, 0.2, -1.0)])
def test_poweron_takes_the_worst_ramp_in_either_order(tmp_path, monkeypatch, offsets):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    poweron_record(tmp_path, offsets, -2.0)
    figures = measure.bench_poweron(tmp_path)
    assert figures["error_lsb"] == pytest.approx(3.0, rel=1e-3)
    assert figures["error_ramp_10ms_lsb"] == pytest.approx(abs(offsets[2]), rel=1e-3)
    assert figures["wake_error_lsb"] == pytest.approx(2.0, rel=1e-3)
    assert figures["wakeup_ns"] == pytest.approx(300, abs=10)


def test_poweron_rejects_an_output_up_before_pd_falls(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    poweron_record(tmp_path, (0.1, 0.1, 0.1), 1.0, early=True)
    with pytest.raises(measure.MeasureError):
        measure.bench_poweron(tmp_path)
