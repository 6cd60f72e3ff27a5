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


def _map_by_events(loop, x1, x2, c, cn, odd, vin):
    """From the strobe of a sample of parity `odd` driven by code c to the next strobe (that sample
    driven by cn), stepping through the bridge edges one by one with loop.step."""
    ts = loop.strobe * ld.TAU + ld.T_CMP - ld.T_BUS
    marks = [(j * ld.TAU + loop.td, odd, c, j) for j in range(ld.SLOTS)]
    marks += [(ld.T + j * ld.TAU + loop.td, not odd, cn, j) for j in range(ld.SLOTS)]
    t_now = ts
    j0 = max(j for j in range(ld.SLOTS) if j * ld.TAU + loop.td <= ts)
    vbr = ld.PVDD if ld.level(j0, odd, c) else -ld.PVDD
    for t, par, k, j in marks:
        if t <= ts or t > ts + ld.T:
            continue
        x1, x2 = loop.step(x1, x2, vin, vbr, t - t_now)
        t_now = t
        vbr = ld.PVDD if ld.level(j, par, k) else -ld.PVDD
    return loop.step(x1, x2, vin, vbr, ts + ld.T - t_now)


@pytest.mark.parametrize("rres", [None, 8e6])
@pytest.mark.parametrize("strobe", [7.5, 4.0, 1.5])
def test_strobe_map_is_the_event_stepped_loop(rres, strobe):
    loop = ld.Loop(0.9, strobe=strobe, rres=rres)
    phi, e, d, _ = ld.strobe_map(loop)
    rng = np.random.default_rng(1)
    for _ in range(20):
        x1, x2, vin = rng.normal(0, 0.2, 3)
        c, cn, par = rng.integers(0, 9), rng.integers(0, 9), rng.integers(0, 2)
        ref = _map_by_events(loop, x1, x2, c, cn, bool(par), vin)
        got = phi @ [x1, x2] + e * vin + d[c, cn, par]
        assert got == pytest.approx(ref, abs=1e-12)


def test_run_fast_matches_an_event_stepped_closed_loop():
    loops = [ld.Loop(rc, rres=rres) for rc in (0.76, 1.27) for rres in (None, 8e6)]
    codes = ld.run_fast(loops, 0.0, 0.0, 300, dc=0.23)
    for i, loop in enumerate(loops):
        x1, x2, c, ref = 0.0, 0.0, 4, []
        for n in range(300):
            ref.append(c)
            cn = ld.quantize(x2)
            x1, x2 = _map_by_events(loop, x1, x2, c, cn, n % 2 == 1, 0.23)
            c = cn
        assert list(codes[:, i]) == ref


def test_resonator_step_matches_fine_integration_and_has_its_sign():
    loop = ld.Loop(rres=8e6)
    x1, x2, vin, vbr, h = 0.1, -0.05, 0.3, 3.3, 250e-9
    exact = loop.step(x1, x2, vin, vbr, h)
    n = 20000
    a, b, dt = x1, x2, h / n
    for _ in range(n):  # midpoint (RK2) steps
        da = loop.k1 * vin - loop.f1 * vbr - loop.r1 * b
        db = loop.g12 * a + loop.k2 * vin - loop.f2 * vbr
        am, bm = a + 0.5 * dt * da, b + 0.5 * dt * db
        a += dt * (loop.k1 * vin - loop.f1 * vbr - loop.r1 * bm)
        b += dt * (loop.g12 * am + loop.k2 * vin - loop.f2 * vbr)
    assert exact == pytest.approx((a, b), rel=1e-9, abs=1e-12)
    # a positive X2 alone drives X1 down (the pair is crossed like Rfb1)
    assert loop.step(0.0, 0.5, 0.0, 0.0, 1e-6)[0] < 0


def test_resonator_puts_an_ntf_zero_at_its_frequency():
    d = ld.PROPOSAL
    fres = ld.norm_coefficients(d)[2]
    with_res, _ = ld.loop_gain(ld.make_loop(d))
    without, _ = ld.loop_gain(ld.make_loop(dict(d, rres=None)))
    ntf = lambda L, f: abs(1 / (1 + L(f)))  # noqa: E731
    assert ntf(with_res, fres) < 1e-3 * ntf(without, fres)


def test_thdn_of_a_known_record():
    periods, n = 8, 8 * 32000
    t = np.arange(n) / n * periods
    x = 1.5 * np.sin(2 * np.pi * t) + 1.5 * 10 ** (-90 / 20) * np.sin(2 * np.pi * 3 * t + 0.3)
    assert ld.thdn_db(x, periods) == pytest.approx(-90.0, abs=0.01)
    # a tone above 20 kHz is out of the band
    y = x + 0.1 * np.sin(2 * np.pi * 30 * t)
    assert ld.thdn_db(y, periods) == pytest.approx(-90.0, abs=0.01)


def test_bridge_slots_hold_the_codes():
    codes = np.array([3, 5, 0, 8, 4, 4])
    w = ld.bridge_slots(codes).reshape(-1, ld.SLOTS)
    assert np.allclose(w.mean(axis=1), ld.PVDD * (2 * codes / ld.SLOTS - 1))
    assert list(w[0] > 0) == [True] * 3 + [False] * 5          # even: ones first
    assert list(w[1] > 0) == [False] * 3 + [True] * 5          # odd: ones last


def test_previous_loop_thdn_reproduces_the_review():
    # finding Q: about -85 dB nominal, -94 dB at RC-low, -87 dB at RC-high (8 periods, 4-term BH)
    figs = ld.loop_thdn([ld.make_loop(ld.PREVIOUS, rc) for rc in (0.76, 1.0, 1.27)])
    assert [round(f[8]) for f in figs] == [-95, -85, -86]


def test_in_use_loop_reaches_minus_90_db_at_every_rc_spread():
    figs = ld.loop_thdn([ld.make_loop(ld.IN_USE, rc) for rc in (0.76, 1.0, 1.27)])
    assert all(f[8] <= -90.0 for f in figs)
