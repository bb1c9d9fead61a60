import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import pemwake_model as model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BOLTZMANN = 1.380649e-23


# the output impedance case: wrdata of an .ac run, a 1.4 kohm load against 1.3 pF at out,
# typed out here from those known answers

@pytest.fixture
def ac_dat(tmp_path):
    frequency = 10 ** np.linspace(3, 9, 13)
    impedance = 1400 / (1 + 2j * np.pi * frequency * 1400 * 1.3e-12)
    lines = [" frequency         zre               zim              "]
    lines += ["".join(f"{value: .10e} " for value in row)
              for row in zip(frequency, impedance.real, impedance.imag)]
    path = tmp_path / "model_ac.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


# the noise case: an ngspice ascii raw file of three sources, typed out here from known answers
# (array cell: white 4e-18 V^2/Hz and flicker 4e-12 V^2 through an 80 MHz output pole; bias
# sink: white 3e-17 and flicker 2e-11 through its own 1 MHz pole; load: two white bodies of
# 2e-17 and 1e-18 through the output pole)

NOISE_POINTS = 10 ** np.linspace(3, 9, 25)


def noise_case_columns():
    """(name, density) columns of the case, frequency first and the output spectrum last."""
    frequency = NOISE_POINTS
    out_pole = 1 / np.sqrt(1 + (frequency / 80e6) ** 2)
    bias_pole = 1 / np.sqrt(1 + (frequency / 1e6) ** 2)

    def device(prefix, white, flicker, shape):
        one_over_f = np.sqrt(flicker / frequency) * shape
        thermal = np.sqrt(white) * shape
        return [(prefix, np.hypot(one_over_f, thermal)), (prefix + ".1overf", one_over_f),
                (prefix + ".id", thermal)]

    cell = device("onoise.m.xcore.xarray.x2.msky130_fd_pr__pfet_01v8", 4e-18, 4e-12, out_pole)
    sink = device("onoise.m.xcore.xbias.xmcsink.msky130_fd_pr__nfet_01v8", 3e-17, 2e-11, bias_pole)
    body, head = np.sqrt(2e-17) * out_pole, np.sqrt(1e-18) * out_pole
    load = [("onoise_r.xcore.xload.xrl.rbody", body),
            ("onoise_r.xcore.xload.xrl.rbody_1overf", np.zeros_like(frequency)),
            ("onoise_r.xcore.xload.xrl.rbody_thermal", body),
            ("onoise_r.xcore.xload.xrl.rhead_thermal", head)]
    spectrum = np.sqrt(cell[0][1] ** 2 + sink[0][1] ** 2 + body ** 2 + head ** 2)
    return ([("frequency", frequency), ("inoise_spectrum", np.full_like(frequency, 1e-9))]
            + cell + sink + load + [("onoise_spectrum", spectrum)])


@pytest.fixture
def noise_raw(tmp_path):
    columns = noise_case_columns()
    lines = ["Title: model bench parser case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(columns)}", f"No. Points: {len(NOISE_POINTS)}",
             "Variables:"]
    for index, (name, _) in enumerate(columns):
        kind = "frequency grid=3" if name == "frequency" else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(len(NOISE_POINTS)):
        lines.append(f" {point}\t{columns[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in columns[1:]]
        lines.append("")
    path = tmp_path / "model_noise_ascii.raw"
    path.write_text("\n".join(lines[:-1]) + "\n")
    return path


# transfer and linearity

def test_codes_turn_on_their_units():
    units = np.array([count for _, count in model.SEGMENTS])
    assert units.sum() == 255
    on = model.code_matrix() @ units
    assert list(on) == list(range(256))
    matrix = model.code_matrix()
    assert list(matrix[128, :15]) == [1] * 8 + [0] * 7
    assert list(matrix[127, 15:]) == [1, 1, 1, 1]
    assert list(matrix[128, 15:]) == [0, 0, 0, 0]


def test_transfer_scales_with_load_and_unit_current():
    weights = np.array([[count for _, count in model.SEGMENTS]], dtype=float)
    out = model.transfer(weights, 1400.0, 2.24e-6)
    assert out[0, 255] == pytest.approx(1400 * 2.24e-6 * 255)
    assert out[0, 0] == 0


def test_zero_mismatch_gives_zero_dnl_and_inl():
    dnl, inl = model.linearity(0.0, samples=20)
    assert np.all(dnl < 1e-12)
    assert np.all(inl < 1e-12)
    assert model.yield_pct(dnl, 0.5) == 100.0


def test_major_carry_dnl_known_answer():
    weights = np.array([[count for _, count in model.SEGMENTS]], dtype=float)
    weights[0, 7] += 0.5
    dnl, inl = model.dnl_inl(model.transfer(weights, 1.0, 1.0))
    lsb = 255.5 / 255
    assert dnl[0, 127] == pytest.approx((16.5 - 15) / lsb - 1)
    assert np.max(np.abs(dnl)) == pytest.approx(abs((16.5 - 15) / lsb - 1))


@pytest.mark.parametrize("errors", [(0.3, -0.6), (-0.6, 0.3), (0.6, -0.3), (-0.3, 0.6)])
def test_worst_dnl_in_either_order(errors):
    weights = np.array([[count for _, count in model.SEGMENTS]], dtype=float)
    weights[0, 3] += errors[0]
    weights[0, 9] += errors[1]
    dnl, _ = model.dnl_inl(model.transfer(weights, 1.0, 1.0))
    lsb = (255 + sum(errors)) / 255
    expected = max(abs((16 + e - 15) / lsb - 1) for e in errors)
    assert np.max(np.abs(dnl)) == pytest.approx(expected)


def test_doubled_sigma_doubles_the_dnl_spread():
    rng = np.random.default_rng(3)
    spreads = []
    for sigma in (0.01, 0.02):
        dnl, _ = model.dnl_inl(model.transfer(model.segment_weights(sigma, 2000, rng), 1.0, 1.0))
        spreads.append(np.std(dnl))
    assert spreads[1] / spreads[0] == pytest.approx(2.0, rel=0.05)


def test_falling_output_fails():
    weights = -np.array([[count for _, count in model.SEGMENTS]], dtype=float)
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.transfer(weights, 1.0, 1.0))


def test_yield_counts_samples_within_the_limit():
    assert model.yield_pct(np.array([0.1, 0.5, 0.51, 0.2]), 0.5) == pytest.approx(75.0)


# pole and noise

def test_output_pole():
    assert model.output_pole(1400, 1.3e-12) == pytest.approx(87.45e6, rel=1e-3)


def test_single_pole_integrates_to_kt_over_c():
    resistance, capacitance, temperature = 1400.0, 1.3e-12, 300.0
    density = 4 * BOLTZMANN * temperature * resistance
    pole = model.output_pole(resistance, capacitance)
    kt_c = BOLTZMANN * temperature / capacitance
    assert model.white_noise(density, pole, low=0.0) == pytest.approx(kt_c, rel=1e-9)
    assert model.white_noise(density, pole) == pytest.approx(kt_c, rel=1e-4)


def test_white_noise_above_a_low_pole():
    # a 1 kHz pole counted from 1 kHz keeps half the band: pi/4 of the pole
    assert model.white_noise(1e-12, 1e3) == pytest.approx(1e-9 * math.pi / 4)


def test_flicker_through_one_pole():
    assert model.flicker_noise(2e-11, 1e3) == pytest.approx(1e-11 * math.log(2))
    assert model.flicker_noise(1e-12, 1e8) == pytest.approx(1e-12 * math.log(1e5), rel=1e-6)


def test_report_from_the_inputs_case():
    inputs = model.read_inputs(CASES / "model_inputs.txt")
    figures = model.report(inputs, samples=200)
    pole = 1 / (2 * math.pi * 1400 * 1.3e-12)
    load = 2e-17 * pole * (math.pi / 2 - math.atan(1e3 / pole))
    line = 1e-12 * 1e3 * math.pi / 4 + 1e-11 * math.log(2)
    noise = math.sqrt(load + line)
    assert figures["pole_mhz"] == pytest.approx(pole / 1e6)
    assert figures["noise_uvrms"] == pytest.approx(noise * 1e6)
    assert figures["noise_error_pct"] == pytest.approx(100 * abs(noise - 1e-4) / 1e-4)
    assert figures["unit_sigma_pct"] == pytest.approx(1.7)
    assert figures["full_scale_v"] == pytest.approx(1400 * 2.24e-6 * 255)
    assert figures["dnl_yield_pct"] == 100.0


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_inputs(tmp_path / "none.txt")
    assert model.main(["report", str(tmp_path / "none.txt")]) == 1


def test_garbled_inputs_fail():
    with pytest.raises(model.ModelError):
        model.read_inputs(CASES / "model_inputs_garbled.txt")


@pytest.mark.parametrize("change", [("unit_sigma 0.017", ""), ("source xcore.xload.xrl 2.0e-17 0 out", "source xcore.xload.xrl -2.0e-17 0 out"),
                                    ("cout_f 1.3e-12", "cout_f 0"), ("1000\n", "\n")])
def test_incomplete_inputs_fail(tmp_path, change):
    text = (CASES / "model_inputs.txt").read_text().replace(*change)
    path = tmp_path / "inputs.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_inputs(path)


def test_inputs_without_sources_fail(tmp_path):
    text = "".join(line for line in (CASES / "model_inputs.txt").read_text().splitlines(True) if not line.startswith("source"))
    path = tmp_path / "inputs.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_inputs(path)


# weights command

def test_weights_file(tmp_path):
    path = tmp_path / "weights.txt"
    assert model.main(["weights", "--sigma", "0", "--seed", "4", "--out", str(path)]) == 0
    lines = [line.split() for line in path.read_text().splitlines()]
    assert [name for name, _ in lines] == [f"t{index}" for index in range(15)] + ["b3", "b2", "b1", "b0"]
    assert [float(weight) for _, weight in lines] == [16.0] * 15 + [8.0, 4.0, 2.0, 1.0]


def test_weights_follow_the_seed(tmp_path):
    first, second, other = tmp_path / "a", tmp_path / "b", tmp_path / "c"
    for path, seed in ((first, 5), (second, 5), (other, 6)):
        model.main(["weights", "--sigma", "0.02", "--seed", str(seed), "--out", str(path)])
    assert first.read_text() == second.read_text()
    assert first.read_text() != other.read_text()
    weights = [float(line.split()[1]) for line in first.read_text().splitlines()]
    assert sum(weights) == pytest.approx(255, abs=3)


def test_weights_reject_a_percent_sigma(tmp_path):
    assert model.main(["weights", "--sigma", "1.7", "--seed", "1", "--out", str(tmp_path / "w")]) == 1


# bench readers

def test_unit_sources_of_the_schematic_array():
    text = (ROOT / "circuit" / "pemwake_array.spice").read_text()
    names = bench.unit_sources(text)
    assert len(names) == 255
    assert names[0] == "xsource_t0_0"
    assert all(name.startswith("xsource_") for name in names)


def test_unit_sources_of_an_extracted_line():
    text = (ROOT / "circuit" / "pemwake_array.spice").read_text()
    extracted = text.replace("xsource_t0_0 m_t0_0 vbp vdd vdd", "X7 vdd vbp m_t0_0 vdd")
    names = bench.unit_sources(extracted)
    assert "x7" in names and "xsource_t0_0" not in names


def test_unit_sources_count_must_be_255():
    text = (ROOT / "circuit" / "pemwake_array.spice").read_text()
    short = "\n".join(line for line in text.splitlines() if not line.startswith("xsource_b0_0 "))
    with pytest.raises(bench.BenchError):
        bench.unit_sources(short)


def test_unit_currents_from_a_log():
    log = (CASES / "model_op.log").read_text()
    currents = bench.unit_currents(log, ["x2", "x4", "xsource_t0_0"])
    assert list(currents) == pytest.approx([2.2e-6, 2.3e-6, 2.4e-6])
    assert bench.relative_sigma(currents) == pytest.approx(0.1e-6 / 2.3e-6)
    with pytest.raises(bench.BenchError):
        bench.unit_currents(log, ["x2", "x9"])


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = bench.mismatch_header(header, 5)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=5" in text and "seed=1" not in text
    assert ".param MC_PR_SWITCH=0" in text
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header, 5)


def test_output_impedance_case(ac_dat):
    resistance, capacitance = bench.output_impedance(ac_dat)
    assert resistance == pytest.approx(1400, rel=1e-6)
    assert capacitance == pytest.approx(1.3e-12, rel=1e-6)


def test_output_impedance_missing_or_garbled(tmp_path, ac_dat):
    with pytest.raises(bench.BenchError):
        bench.output_impedance(tmp_path / "none.dat")
    garbled = tmp_path / "ac.dat"
    garbled.write_text(ac_dat.read_text().replace("zim", "vout"))
    with pytest.raises(bench.BenchError):
        bench.output_impedance(garbled)
    garbled.write_text(ac_dat.read_text().replace("e+03", "e+0x", 1))
    with pytest.raises(bench.BenchError):
        bench.output_impedance(garbled)


@pytest.mark.parametrize("name, expected", [
    ("onoise.m.xcore.xarray.x2.msky130_fd_pr__pfet_01v8.id", ("xcore.xarray.x2", False)),
    ("onoise.m.xcore.xarray.x2.msky130_fd_pr__pfet_01v8.1overf", ("xcore.xarray.x2", True)),
    ("onoise.m.xcore.xarray.x2.msky130_fd_pr__pfet_01v8", None),
    ("onoise_r.xcore.xload.xrl.rbody_thermal", ("xcore.xload.xrl", False)),
    ("onoise_r.xcore.xload.xrl.rhead_1overf", ("xcore.xload.xrl", True)),
    ("onoise_r.xcore.xload.xrl.rbody", None),
    ("onoise_r1_thermal", ("r1", False)),
    ("onoise_spectrum", None),
])
def test_generator_names(name, expected):
    assert bench.generator(name) == expected


def test_ascii_raw_case(noise_raw):
    names, values = bench.read_raw(noise_raw)
    assert names[0] == "frequency" and names[-1] == "onoise_spectrum"
    assert values.shape == (25, 13)
    assert values[0, 0] == pytest.approx(1e3)
    assert values[-1, 0] == pytest.approx(1e9)


def test_binary_raw_reads_like_ascii(tmp_path, noise_raw):
    names, values = bench.read_raw(noise_raw)
    text = noise_raw.read_bytes()
    head = text[:text.index(b"Values:\n")]
    path = tmp_path / "noise.raw"
    path.write_bytes(head + b"Binary:\n" + values.astype("<f8").tobytes())
    again, read = bench.read_raw(path)
    assert again == names
    assert np.array_equal(read, values)
    path.write_bytes(head + b"Binary:\n" + values.astype("<f8").tobytes()[:-8])
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_raw_missing_or_garbled(tmp_path, noise_raw):
    with pytest.raises(bench.BenchError):
        bench.read_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(noise_raw.read_text().replace("No. Points: 25", "No. Points: 26"))
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)
    path.write_text(noise_raw.read_text().replace("Values:", "Data:"))
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_noise_sources_case(noise_raw):
    names, values = bench.read_raw(noise_raw)
    sources, frequency, total = bench.noise_sources(names, values)
    found = {source["name"]: source for source in sources}
    assert set(found) == {"xcore.xarray.x2", "xcore.xbias.xmcsink", "xcore.xload.xrl"}
    assert found["xcore.xarray.x2"]["white"] == pytest.approx(4e-18, rel=1e-6)
    assert found["xcore.xarray.x2"]["flicker"] == pytest.approx(4e-12, rel=1e-6)
    assert found["xcore.xarray.x2"]["pole"] is None
    assert found["xcore.xload.xrl"]["white"] == pytest.approx(2.1e-17, rel=1e-6)
    assert found["xcore.xload.xrl"]["flicker"] == 0
    assert found["xcore.xbias.xmcsink"]["pole"] == pytest.approx(1e6, rel=0.01)
    assert found["xcore.xbias.xmcsink"]["white"] == pytest.approx(3e-17, rel=1e-5)
    assert found["xcore.xbias.xmcsink"]["flicker"] == pytest.approx(2e-11, rel=1e-5)
    assert frequency[0] == pytest.approx(1e3)
    assert total.shape == frequency.shape


def test_noise_sources_must_add_up(noise_raw):
    names, values = bench.read_raw(noise_raw)
    dropped = values.copy()
    dropped[:, names.index("onoise_r.xcore.xload.xrl.rbody_thermal")] = 0
    with pytest.raises(bench.BenchError):
        bench.noise_sources(names, dropped)


def test_noise_sources_need_the_output_spectrum(noise_raw):
    names, values = bench.read_raw(noise_raw)
    names = [name.replace("onoise_spectrum", "total") for name in names]
    with pytest.raises(bench.BenchError):
        bench.noise_sources(names, values)


def test_corner_of_one_pole():
    frequency = 10 ** np.arange(3, 9.0001, 0.05)
    shape = 1 / (1 + (frequency / 3e5) ** 2)
    assert bench.corner(frequency, shape) == pytest.approx(3e5, rel=0.01)


def test_model_of_the_case_matches_its_integral(noise_raw):
    names, values = bench.read_raw(noise_raw)
    sources, frequency, total = bench.noise_sources(names, values)
    modelled = model.integrated_noise(sources, 80e6)
    direct = math.sqrt(np.trapezoid(total ** 2, frequency))
    assert modelled == pytest.approx(direct, rel=0.05)
