import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


sequencer = load("sequencer_bench", "benches/sequencer.py")
reset = load("reset_bench", "benches/reset.py")
flow = load("flow_logic", "scripts/flow_logic.py")


# sequencer log

SEQUENCER_LOG = """FAIL 2536000 ps, tck start code: code 200, q = 1, expected 200
FAIL 2786000 ps, tck start code: code 200, out = 0.9781 LSB, expected 200.4039 LSB
sequencer: 758 checks
sequencer.failures = 2
"""


def test_sequencer_count_is_read():
    assert sequencer.parse_log(SEQUENCER_LOG) == 2
    assert sequencer.parse_log("sequencer: 758 checks\nsequencer.failures = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "sequencer: 758 checks\n",
    "sequencer.failures = 0\n",
    "sequencer: 758 checks\nsequencer.failures = none\n",
    "sequencer: 0 checks\nsequencer.failures = 0\n",
    "sequencer: 758 checks\nsequencer.failures = 0\nsequencer.failures = 0\n",
])
def test_sequencer_garbled_log_fails(text):
    with pytest.raises(sequencer.BenchError):
        sequencer.parse_log(text)


# weights file

def weights_text(values):
    return "".join(f"{name} {value}\n" for name, value in zip(sequencer.SEGMENTS, values))


def test_weights_are_read_in_order():
    values = [16.1 + 0.01 * i for i in range(15)] + [8.05, 3.98, 2.01, 0.99]
    assert sequencer.read_weights(weights_text(values)) == pytest.approx(values)


@pytest.mark.parametrize("text", [
    "",
    weights_text([16] * 15 + [8, 4, 2]),
    weights_text([16] * 15 + [8, 4, 2, 1]).replace("b3", "b0", 1),
    weights_text([16] * 15 + [8, 4, 2, "x"]),
    weights_text([16] * 15 + [4, 8, 2, 1]),
    weights_text([32] + [16] * 14 + [8, 4, 2, 1]),
    weights_text([16] * 15 + [8, 4, 2, "nan"]),
])
def test_garbled_weights_fail(text):
    with pytest.raises(sequencer.BenchError):
        sequencer.read_weights(text)


# reset log

def test_reset_count_is_read():
    text = "reset: 54 unknown output bits before reset\nreset.unknown_outputs = 3\n"
    assert reset.parse_log(text) == 3


@pytest.mark.parametrize("text", [
    "",
    "reset: 54 unknown output bits before reset\n",
    "reset.unknown_outputs = 0\n",
    "reset: 0 unknown output bits before reset\nreset.unknown_outputs = 0\n",
    "reset: 54 unknown output bits before reset\nreset.unknown_outputs = x\n",
])
def test_reset_garbled_log_fails(text):
    with pytest.raises(reset.BenchError):
        reset.parse_log(text)


# flow reports

def timing_report(setup, hold):
    return ("Startpoint: tm (input port clocked by clk)\n...\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


def test_slacks_are_read():
    assert flow.worst_slacks(timing_report("15.9967", "-0.2368")) == (15.9967, -0.2368)


def test_worst_corner_is_picked_in_both_orders():
    slow = timing_report("3.5000", "0.9000")
    fast = timing_report("7.2500", "0.1500")
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == (3.5, 0.15)
    assert flow.worst_over_corners({"fast": fast, "slow": slow}) == (3.5, 0.15)
    negative = timing_report("-1.2500", "0.4000")
    assert flow.worst_over_corners({"slow": negative, "fast": fast}) == (-1.25, 0.15)
    assert flow.worst_over_corners({"fast": fast, "slow": negative}) == (-1.25, 0.15)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 15.9967\n",
    "worst slack min 0.2368\n",
    "worst slack max abc\nworst slack min 0.2368\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 1e+30\nworst slack min 0.2\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


def test_route_violations_add_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow.route_violations(json.dumps(metrics)) == 5
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert flow.route_violations(json.dumps(metrics)) == 0


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# a bench that cannot run prints no figure

def fake_tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


def run_bench(script, tmp_path, tools):
    import subprocess
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, body in tools.items():
        fake_tool(folder, name, body)
    environment = {"PATH": str(folder), "SIGNOFF_DIR": str(tmp_path / "run"), "PDK_ROOT": str(tmp_path)}
    return subprocess.run([sys.executable, str(ROOT / script)], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("tools", [
    {},
    {"iverilog": "exit 1", "vvp": "exit 0"},
    {"iverilog": "exit 0", "vvp": "exit 0"},
    {"iverilog": "exit 0", "vvp": "echo 'sequencer: 10 checks'; exit 0"},
    {"iverilog": "exit 0", "vvp": "echo 'sequencer: 10 checks'; echo 'sequencer.failures = 0'; exit 1"},
])
def test_sequencer_that_cannot_run_fails(tmp_path, tools):
    result = run_bench("benches/sequencer.py", tmp_path, tools)
    assert result.returncode != 0
    assert "failures" not in result.stdout


@pytest.mark.parametrize("tools", [
    {},
    {"iverilog": "exit 0", "vvp": "exit 0"},
    {"iverilog": "exit 1", "vvp": "exit 0", "yosys": "exit 0"},
])
def test_reset_that_cannot_run_fails(tmp_path, tools):
    result = run_bench("benches/reset.py", tmp_path, tools)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
