# Read noise flip study

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "noise_flip.py"

spec = importlib.util.spec_from_file_location("noise_flip", SCRIPT)
noise_flip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_flip)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True)


def shares(output):
    pattern = r"([\d.]+) %\s+closed form\s+([\d.]+) %"
    return [tuple(float(value) for value in match)
            for match in re.findall(pattern, output)]


def test_monte_carlo_matches_closed_form():
    result = run("0.18", "--bits", "200000")
    assert result.returncode == 0, result.stderr

    # Allow 15 %, far below a factor of 2
    found = shares(result.stdout)
    assert len(found) == 2
    for simulated, closed in found:
        assert closed > 1
        assert abs(simulated - closed) < 0.15 * closed


def test_zero_ratio_flips_nothing():
    result = run("0", "--bits", "10000")
    assert result.returncode == 0, result.stderr
    assert shares(result.stdout) == [(0.0, 0.0), (0.0, 0.0)]
    assert noise_flip.flip_between_reads(0) == 0
    assert noise_flip.flip_from_noiseless(0) == 0


@pytest.mark.parametrize("arguments", [
    ["-0.1"], ["abc"], ["nan"], [], ["0.1", "--bits", "0"], ["0.1", "--target", "2.5"],
])
def test_bad_arguments_fail(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert "two reads differ" not in result.stdout


@pytest.mark.parametrize("low, high", [(0.05, 0.18), (0.18, 0.05)])
def test_flips_grow_with_ratio(low, high):
    closed_low = noise_flip.flip_between_reads(low)
    closed_high = noise_flip.flip_between_reads(high)
    simulated_low, _ = noise_flip.simulate(low, 100_000, 1)
    simulated_high, _ = noise_flip.simulate(high, 100_000, 1)

    assert (closed_low < closed_high) == (low < high)
    assert (simulated_low < simulated_high) == (low < high)
    assert (noise_flip.flip_from_noiseless(low)
            < noise_flip.flip_from_noiseless(high)) == (low < high)


def test_target_inverts_closed_form():
    ratio = noise_flip.ratio_for_flip(0.025)
    assert noise_flip.flip_between_reads(ratio) == pytest.approx(0.025)
