"""Tests of the sequencer flow script's readers on made-up reports."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("seq_flow", ROOT / "flow" / "seq" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)

REPORT = """\
Startpoint: b1$_DFF_NN1_ (rising edge-triggered flip-flop clocked by clk')
                                468.38   slack (MET)
seq_flow setup_slack_ns 467.8853
seq_flow hold_slack_ns 0.2941
seq_flow falling_registers 4
seq_flow enable_registers 1
seq_flow enable_register en$_DFFE_PN0P_ sg13g2_dfrbpq_1
"""


def test_route_known_answer():
    metrics = {"detailedroute__route__drc_errors__iter:0": 82, "detailedroute__route__drc_errors": 3}
    assert seq_flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": False}),
    json.dumps([0]),
])
def test_route_bad_metrics_fail(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(text)


def test_timing_known_answer():
    assert seq_flow.timing(REPORT) == (467.8853, 0.2941)


def test_negative_slack_is_kept():
    text = REPORT.replace("hold_slack_ns 0.2941", "hold_slack_ns -0.0123")
    assert seq_flow.timing(text) == (467.8853, -0.0123)


@pytest.mark.parametrize("old, new, reason", [
    ("seq_flow setup_slack_ns 467.8853\n", "", "lacks setup_slack_ns"),
    ("seq_flow hold_slack_ns 0.2941\n", "", "lacks hold_slack_ns"),
    ("hold_slack_ns 0.2941", "hold_slack_ns 0.29.41", "not a number"),
    ("hold_slack_ns 0.2941", "hold_slack_ns nan", "not a number"),
    ("setup_slack_ns 467.8853", "setup_slack_ns 1000000000000000019884624838656.0000", "constrained"),
    ("seq_flow hold_slack_ns 0.2941\n", "seq_flow hold_slack_ns 0.2941\nseq_flow hold_slack_ns 0.3\n", "twice"),
    ("falling_registers 4", "falling_registers 0", "falling edge"),
    ("enable_registers 1", "enable_registers 2", "driven by 2"),
    ("seq_flow enable_register en$_DFFE_PN0P_ sg13g2_dfrbpq_1\n", "", "driven by 1"),
    ("en$_DFFE_PN0P_ sg13g2_dfrbpq_1", "_123_ sg13g2_nand2_1", "not at a flip-flop"),
])
def test_timing_bad_report_fails(old, new, reason):
    text = REPORT.replace(old, new)
    assert text != REPORT
    with pytest.raises(seq_flow.FlowError, match=reason):
        seq_flow.timing(text)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert seq_flow.main(["--out", str(tmp_path / "run")]) == 1
    assert "slack" not in capsys.readouterr().out
