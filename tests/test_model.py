"""Tests of the channel model and of the transfer error from block figures"""

import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools")
sys.path.insert(0, TOOLS)

import laisense_model as model  # noqa: E402
import mismatch_post  # noqa: E402

IDEAL = {"gain": 1.0, "leakage_a": 0.0, "ifloor_a": 5e-6, "idac_a": 100e-6, "pulse_charge_c": 0.0,
         "cint_f": 8e-12, "period_s": 25e-9}


def with_changes(**changes):
    parameters = dict(IDEAL)
    parameters.update(changes)
    return parameters


def test_ideal_density():
    assert model.density(50e-6, IDEAL) == pytest.approx(0.45)
    assert model.density(5e-6, IDEAL) == pytest.approx(0.0)


def test_idac_one_percent_high():
    errors = mismatch_post.transfer_errors(with_changes(idac_a=101e-6))
    assert errors[2] == pytest.approx(100 * (85 / 101 - 0.85))
    assert errors[2] < errors[1] < errors[0] < 0


def test_pulse_charge_acts_like_idac():
    # 25 fC each 25 ns cycle is 1 uA more feedback
    assert mismatch_post.transfer_errors(with_changes(pulse_charge_c=25e-15)) == pytest.approx(
        mismatch_post.transfer_errors(with_changes(idac_a=101e-6)))


def test_gain_and_leakage_signs():
    high_gain = mismatch_post.transfer_errors(with_changes(gain=1.01))
    assert high_gain[2] == pytest.approx(0.9)
    leak = mismatch_post.transfer_errors(with_changes(leakage_a=100e-9))
    assert leak == pytest.approx([0.1, 0.1, 0.1])
    floor = mismatch_post.transfer_errors(with_changes(ifloor_a=5.1e-6))
    assert floor == pytest.approx([-0.1, -0.1, -0.1])


def test_no_feedback_fails():
    with pytest.raises(model.ModelError):
        model.density(50e-6, with_changes(idac_a=0.0))


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(str(path), IDEAL)
    assert model.read_parameters(str(path)) == pytest.approx(IDEAL)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("gain one\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(str(path))


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(TOOLS, "mismatch_post.py"), "--dir", str(folder)],
                          capture_output=True, text=True)


def test_post_known_answer(tmp_path):
    (tmp_path / "blocks.txt").write_text(
        "gain = 1.000000e+00\nleakage = 0.000000e+00\nifloor = 5.000000e-06\nidac = 1.010000e-04\n"
        "pulse_charge = 0.000000e+00\ncint = 8.000000e-12\nplan_period = 2.500000e-08\n"
        "loss_zero = 6.0e-07\nloss_full = 6.3e-07\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout
    assert f"transfer_error_pct = {abs(100 * (85 / 101 - 0.85)):.4f}" in result.stdout
    assert (tmp_path / "model_parameters.txt").is_file()


def test_post_missing_blocks_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stdout
    assert "transfer_error_pct" not in result.stdout


def test_post_garbled_blocks_fails(tmp_path):
    (tmp_path / "blocks.txt").write_text("gain = 1.0\nleakage = n/a\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "transfer_error_pct" not in result.stdout


def test_sensed_current_known_answer():
    blocks = {"loss_zero": 600e-9, "loss_full": 700e-9}
    assert mismatch_post.sensed_current(0.0, blocks) == pytest.approx(-600e-9)
    assert mismatch_post.sensed_current(50e-6, blocks) == pytest.approx(50e-6 - 650e-9)
    assert mismatch_post.sensed_current(100e-6, blocks) == pytest.approx(100e-6 - 700e-9)


def test_post_without_losses_fails(tmp_path):
    (tmp_path / "blocks.txt").write_text(
        "gain = 1.0\nleakage = 0.0\nifloor = 5e-06\nidac = 1e-04\npulse_charge = 0.0\ncint = 8e-12\n"
        "plan_period = 2.5e-08\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "loss_zero" in result.stdout
