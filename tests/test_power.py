"""Tests of meas.idle and meas.eff on synthetic records with known answers."""

import numpy as np
import pytest

from meas import eff, idle
from meas.common import MeasureError

T = 250e-9


def base(t_end=20e-6, dt=1e-9, start=1e-6):
    t = np.arange(0, t_end, dt)
    data = {"scale": t, "clkc": np.where(((t - 0.05e-6) % T) < 31.25e-9, 1.8, 0.0),
            "vbr": np.where(t < start, 0.0, np.where((t % (2 * T)) < T, 3.3, -3.3)),
            "x1": 0.2 * np.sin(2 * np.pi * 2e6 * t), "x2": -0.15 * np.cos(2 * np.pi * 2e6 * t)}
    for i in range(8):
        data[f"dq{i}"] = np.full_like(t, 1.8 if i < 4 else 0.0)
    return data


def idle_record(i_avdd=-1e-3, i_dvdd=-0.2e-3, i_pvdd=-1e-3):
    data = base()
    t = data["scale"]
    for name, volts, amps in (("avdd", 1.8, i_avdd), ("dvdd", 1.8, i_dvdd), ("pvdd", 3.3, i_pvdd)):
        data[f"v_{name}"] = np.full_like(t, volts)
        # a current that ripples at the carrier: its mean over whole samples is `amps`
        data[f"i_{name}"] = amps * (1 + 0.5 * np.sin(2 * np.pi * 4e6 * t))
    return data


def test_idle_power_known_answer():
    found = idle.measure_idle(idle_record())
    assert found["total"] == pytest.approx(1.8e-3 + 0.36e-3 + 3.3e-3, rel=1e-3)
    assert found["powers"]["pvdd"] == pytest.approx(3.3e-3, rel=1e-3)
    assert (found["code_min"], found["code_max"]) == (4, 4)
    assert found["x1_peak"] == pytest.approx(0.2, rel=1e-3)


def test_idle_factor_of_two():
    found = idle.measure_idle(idle_record(i_pvdd=-2e-3))
    assert found["powers"]["pvdd"] == pytest.approx(6.6e-3, rel=1e-3)


def test_idle_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        idle.measure_idle(idle_record(i_avdd=+1e-3))


def test_idle_without_strobe_fails():
    data = idle_record()
    data["clkc"] = np.zeros_like(data["clkc"])
    with pytest.raises(MeasureError):
        idle.measure_idle(data)


def eff_record(p_pvdd=0.115, v_load=np.sqrt(0.1 * 32)):
    data = base(t_end=25e-6)
    t = data["scale"]
    i_load = v_load / 32
    data.update({"vfp": np.full_like(t, 0.9 + v_load / 2), "vfn": np.full_like(t, 0.9 - v_load / 2),
                 "voutp": np.full_like(t, 0.9 + v_load / 2 + 1.04 * i_load),
                 "voutn": np.full_like(t, 0.9 - v_load / 2 - 1.04 * i_load),
                 "ilp": np.full_like(t, i_load), "iln": np.full_like(t, -i_load),
                 "v_pvdd": np.full_like(t, 3.3), "i_pvdd": np.full_like(t, -p_pvdd / 3.3)})
    return data


def test_eff_known_answer():
    found = eff.measure_eff(eff_record())
    assert found["p_load"] == pytest.approx(0.1, rel=1e-6)
    assert found["eff_pct"] == pytest.approx(100 * 0.1 / 0.115, rel=1e-6)
    assert found["loss_esr"] == pytest.approx(2 * 1.04 * (np.sqrt(3.2) / 32) ** 2, rel=1e-6)
    assert abs(found["loss_filter_rest"]) < 1e-9


def test_eff_factor_of_two():
    found = eff.measure_eff(eff_record(p_pvdd=0.230))
    assert found["eff_pct"] == pytest.approx(100 * 0.1 / 0.230, rel=1e-6)


def test_eff_supply_sign_swapped_fails():
    with pytest.raises(MeasureError):
        eff.measure_eff(eff_record(p_pvdd=-0.115))


def test_eff_run_too_short_fails():
    data = eff_record()
    keep = data["scale"] < 12e-6
    with pytest.raises(MeasureError):
        eff.measure_eff({k: v[keep] for k, v in data.items()})


def test_eff_takes_the_filters_storage_off():
    # the load current and voltage rise through the window: the filter stores energy that is no loss
    data = eff_record()
    t = data["scale"]
    grow = 1 + 0.05 * t / t[-1]
    for k in ("vfp", "vfn"):
        data[k] = 0.9 + (data[k] - 0.9) * grow
    for k in ("ilp", "iln"):
        data[k] = data[k] * grow
    found = eff.measure_eff(data)
    t0, t1 = found["window"]
    e = lambda g: 0.5 * eff.L_FILTER * 2 * (np.sqrt(3.2) / 32 * g) ** 2 + 0.5 * eff.C_FILTER * (np.sqrt(3.2) * g) ** 2
    g0, g1 = 1 + 0.05 * t0 / t[-1], 1 + 0.05 * t1 / t[-1]
    assert found["stored"] == pytest.approx((e(g1) - e(g0)) / (t1 - t0), rel=1e-3)
    assert found["stored"] > 0
