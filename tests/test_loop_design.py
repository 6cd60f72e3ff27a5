"""Tests of the sampled-data loop model's pieces against known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_design as ld  # noqa: E402


def test_exact_step_matches_fine_integration():
    loop = ld.Loop()
    x1, x2 = 0.1, -0.05
    vin, vbr, h = 0.3, 3.3, 31.25e-9
    exact = loop.step(x1, x2, vin, vbr, h)
    n = 20000
    a, b = x1, x2
    for _ in range(n):  # midpoint rule, fine enough for a line and a parabola
        da = loop.k1 * vin - loop.f1 * vbr
        b += (loop.g12 * (a + 0.5 * da * h / n) + loop.k2 * vin - loop.f2 * vbr) * h / n
        a += da * h / n
    assert exact == pytest.approx((a, b), rel=1e-9, abs=1e-12)


def test_ds_pwm_pulses_merge_and_keep_their_width():
    for k in range(9):
        even = [ld.level(j, False, k) for j in range(8)]
        odd = [ld.level(j, True, k) for j in range(8)]
        assert sum(even) == sum(odd) == k
        # an odd sample followed by an even one: one merged high run of 2k slots
        run = odd + even
        if 0 < k < 8:
            assert "".join("1" if x else "0" for x in run).strip("0") == "1" * (2 * k)


def test_quantizer_thresholds_and_direction():
    assert ld.quantize(0.0) == 4
    assert ld.quantize(0.07) == 5 and ld.quantize(-0.07) == 3
    assert ld.quantize(10.0) == 8 and ld.quantize(-10.0) == 0


def test_loop_has_negative_feedback_at_dc():
    # a held positive code drives X2 down: the pulse response is negative
    assert np.all(ld.pulse_response(ld.Loop(), 4, 4)[1:] < 0)
