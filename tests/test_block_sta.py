# ---------------------------------------------------------------------------
# test_block_sta.py : slack gate of the routed block
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import block_sta  # noqa: E402


def report(tmp_path, corner, endpoints, counts=(0, 0), name=None):
    lines = [f"corner {corner}"]
    lines += [f"endpoint {endpoint} setup {setup} hold {hold}" for endpoint, setup, hold in endpoints]
    lines += [f"max_slew_violations {counts[0]}", f"max_capacitance_violations {counts[1]}"]
    path = tmp_path / (name or f"sta_{corner}.txt")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(capsys, *paths):
    status = block_sta.main(list(paths))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ===========================================================================
# Slack limits
# ===========================================================================
def test_positive_slack_passes(tmp_path, capsys):
    status, out, _ = run(capsys, report(tmp_path, "typ", [("tap0", "1.25", "0.5")]))
    assert status == 0
    assert "worst setup slack   1.2500 ns at tap0" in out


def test_zero_slack_passes(tmp_path, capsys):
    assert run(capsys, report(tmp_path, "typ", [("tap0", "0.0", "0.0")]))[0] == 0


@pytest.mark.parametrize("setup, hold, check", [("-0.0001", "0.5", "setup"), ("0.5", "-0.0001", "hold")])
def test_slack_just_below_zero_fails(tmp_path, capsys, setup, hold, check):
    status, _, err = run(capsys, report(tmp_path, "typ", [("tap0", setup, hold)]))
    assert status == 1
    assert f"{check} slack -0.0001 ns at tap0" in err


@pytest.mark.parametrize("setup, hold, check", [("INF", "1.0", "setup"), ("1.0", "INF", "hold"),
                                                 ("-INF", "1.0", "setup")])
def test_unconstrained_output_fails(tmp_path, capsys, setup, hold, check):
    status, _, err = run(capsys, report(tmp_path, "typ", [("tap0", "1.0", "1.0"), ("tap1", setup, hold)]))
    assert status == 1
    assert f"tap1 has no {check} constraint" in err


@pytest.mark.parametrize("counts", [(1, 0), (0, 1)])
def test_design_rule_violation_fails(tmp_path, capsys, counts):
    status, _, err = run(capsys, report(tmp_path, "typ", [("tap0", "1.0", "1.0")], counts))
    assert status == 1
    assert "violations" in err


# ===========================================================================
# Worst endpoint and corner, in both orders
# ===========================================================================
@pytest.mark.parametrize("first, second", [("0.3", "0.7"), ("0.7", "0.3")])
def test_worst_endpoint_in_either_order(tmp_path, capsys, first, second):
    status, out, _ = run(capsys, report(tmp_path, "typ", [("tap0", first, "1.0"), ("tap1", second, "2.0")]))
    worst = "tap0" if first == "0.3" else "tap1"
    assert status == 0
    assert f"worst setup slack   0.3000 ns at {worst}" in out
    assert "worst hold  slack   1.0000 ns at tap0" in out


@pytest.mark.parametrize("order", [("typ", "slow"), ("slow", "typ")])
def test_negative_corner_fails_in_either_order(tmp_path, capsys, order):
    values = {"typ": "0.4", "slow": "-0.2"}
    paths = [report(tmp_path, corner, [("tap0", values[corner], "1.0")]) for corner in order]
    status, _, err = run(capsys, *paths)
    assert status == 1
    assert "slow: setup slack -0.2000 ns at tap0" in err
    assert "typ:" not in err


# ===========================================================================
# Inputs that must fail
# ===========================================================================
def test_missing_report_fails(tmp_path, capsys):
    status, _, err = run(capsys, str(tmp_path / "sta_typ.txt"))
    assert status == 1
    assert "no such report" in err


@pytest.mark.parametrize("text, message", [
    ("", "no corner line"),
    ("corner typ\nmax_slew_violations 0\nmax_capacitance_violations 0\n", "no endpoint"),
    ("corner typ\nendpoint tap0 setup 1 hold 1\nmax_slew_violations 0\n", "no max_capacitance_violations"),
    ("corner typ\nendpoint tap0 setup 1.x hold 1\n", "is not a number"),
    ("corner typ\nendpoint tap0 setup nan hold 1\n", "is not a number"),
    ("corner typ\nendpoint tap0 setup 1 hold\n", "not understood"),
    ("corner typ\nendpoint tap0 setup 1 hold 1\nendpoint tap0 setup 1 hold 1\n", "twice"),
    ("corner typ\nslack 1\n", "not understood"),
    ("corner typ\nendpoint tap0 setup 1 hold 1\nmax_slew_violations -1\nmax_capacitance_violations 0\n",
     "not a whole number"),
])
def test_garbled_report_fails(tmp_path, capsys, text, message):
    path = tmp_path / "sta_typ.txt"
    path.write_text(text)
    status, _, err = run(capsys, str(path))
    assert status == 1
    assert message in err


def test_corner_given_twice_fails(tmp_path, capsys):
    first = report(tmp_path, "typ", [("tap0", "1", "1")])
    second = report(tmp_path, "typ", [("tap0", "1", "1")], name="again.txt")
    status, _, err = run(capsys, first, second)
    assert status == 1
    assert "given twice" in err
