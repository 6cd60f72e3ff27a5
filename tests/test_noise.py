"""Tests of meas/noise.py: known spectra, the grouping of contributions, and bad input."""

import numpy as np
import pytest

from meas.common import MeasureError
from meas import noise

FREQ = np.logspace(np.log10(20.0), np.log10(20e3), 401)


def test_white_density_integrates_to_density_times_root_bandwidth():
    # 1 uV/rtHz over 20 Hz..20 kHz: sqrt(19980) uV = 141.35 uV
    rms = noise.integrate_rms(FREQ, np.full(FREQ.size, 1e-6))
    assert rms == pytest.approx(1e-6 * np.sqrt(19980.0), rel=1e-6)


def test_flicker_density_integrates_to_log_ratio():
    # v(f)^2 = K/f: integral K*ln(1000); K = (1 uV)^2 * 1 kHz
    k = 1e-12 * 1e3
    rms = noise.integrate_rms(FREQ, np.sqrt(k / FREQ))
    assert rms == pytest.approx(np.sqrt(k * np.log(1000.0)), rel=1e-3)


def test_only_the_band_counts():
    # a spectrum wider than the band: 1 uV/rtHz in band, 100 uV/rtHz outside it
    freq = np.array([1.0, 10.0, 20.0, 2e3, 20e3, 40e3, 1e5])
    dens = np.array([1e-4, 1e-4, 1e-6, 1e-6, 1e-6, 1e-4, 1e-4])
    assert noise.integrate_rms(freq, dens) == pytest.approx(1e-6 * np.sqrt(19980.0), rel=1e-9)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(MeasureError):
        noise.integrate_rms(FREQ[FREQ < 10e3], np.full(np.sum(FREQ < 10e3), 1e-6))
    with pytest.raises(MeasureError):
        noise.integrate_rms(FREQ[FREQ > 100], np.full(np.sum(FREQ > 100), 1e-6))


def test_negative_density_fails():
    dens = np.full(FREQ.size, 1e-6)
    dens[10] = -1e-6
    with pytest.raises(MeasureError):
        noise.integrate_rms(FREQ, dens)


NAMES = [
    "onoise_spectrum",
    "onoise.m.xota1.xcore.xmp1.msky130_fd_pr__pfet_01v8",
    "onoise.m.xota1.xcore.xmp1.msky130_fd_pr__pfet_01v8.1overf",
    "onoise.m.xnet.xt1p.xmn.msky130_fd_pr__nfet_01v8",
    "onoise_r.xnet.xrinp.rbody",
    "onoise_r.xnet.xrinp.rbody_thermal",
    "onoise_r.xnet.xrinp.rhead",
    "onoise_r.xota1.xsense.xrsa.rbody",
]


def test_device_totals_keep_totals_and_drop_parts():
    found = noise.device_totals(NAMES)
    assert found == {
        "onoise.m.xota1.xcore.xmp1.msky130_fd_pr__pfet_01v8": ("m", "xota1.xcore.xmp1"),
        "onoise.m.xnet.xt1p.xmn.msky130_fd_pr__nfet_01v8": ("m", "xnet.xt1p.xmn"),
        "onoise_r.xnet.xrinp.rbody": ("r", "xnet.xrinp"),
        "onoise_r.xnet.xrinp.rhead": ("r", "xnet.xrinp"),
        "onoise_r.xota1.xsense.xrsa.rbody": ("r", "xota1.xsense.xrsa"),
    }


def test_groups_add_in_power_and_pick_their_own_devices():
    # unequal densities, so a swapped group or an amplitude sum shows
    columns = {name: np.zeros(FREQ.size) for name in NAMES}
    columns["onoise_r.xnet.xrinp.rbody"] = np.full(FREQ.size, 3e-6)
    columns["onoise_r.xnet.xrinp.rhead"] = np.full(FREQ.size, 4e-6)
    columns["onoise.m.xnet.xt1p.xmn.msky130_fd_pr__nfet_01v8"] = np.full(FREQ.size, 50e-6)
    columns["onoise.m.xota1.xcore.xmp1.msky130_fd_pr__pfet_01v8"] = np.full(FREQ.size, 1e-6)
    columns["onoise_r.xota1.xsense.xrsa.rbody"] = np.full(FREQ.size, 2e-6)
    root_bw = np.sqrt(19980.0)
    res = noise.group_rms(FREQ, columns, NAMES, "xnet.", ("r",))
    ota = noise.group_rms(FREQ, columns, NAMES, "xota1.", ("m", "r"))
    assert res == pytest.approx(5e-6 * root_bw, rel=1e-9)
    assert ota == pytest.approx(np.sqrt(5.0) * 1e-6 * root_bw, rel=1e-9)


def test_empty_group_fails():
    columns = {name: np.zeros(FREQ.size) for name in NAMES}
    with pytest.raises(MeasureError):
        noise.group_rms(FREQ, columns, NAMES, "xota2.", ("m", "r"))


def _write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{v:.6e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


GROUP_NAMES = ["onoise_r.xnet.xrinp.rbody", "onoise_r.xnet.xrf1p1.rbody", "onoise_r.xnet.xrrp1.rbody",
               "onoise.m.xota1.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt",
               "onoise.m.xota1.xcore.xm3.msky130_fd_pr__pfet_01v8",
               "onoise.m.xota1.xcore.xm6a.msky130_fd_pr__pfet_01v8_lvt"]


def test_measure_prints_the_total_and_its_parts(tmp_path, monkeypatch, capsys):
    # unequal densities (uV/rtHz) a group, so a swapped group shows
    dens = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    total = float(np.sqrt(np.sum(np.square(dens))))
    names = ["frequency", "frequency", "onoise_spectrum"] + GROUP_NAMES
    _write(tmp_path / noise.SPECTRA, names, [[f, f, total * 1e-6] + [d * 1e-6 for d in dens] for f in FREQ])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.measure()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    root_bw = np.sqrt(19980.0)
    expect = {"out_noise_uv": total, "noise_res_uv": np.sqrt(0.01 + 0.04 + 0.09),
              "noise_ota1_uv": np.sqrt(0.16 + 0.25 + 0.36), "noise_rin_uv": 0.1, "noise_rfb1_uv": 0.2,
              "noise_t_uv": 0.3, "noise_pair_uv": 0.4, "noise_loads_uv": 0.5, "noise_ota1_rest_uv": 0.6}
    for name, value in expect.items():
        assert float(out[name]) == pytest.approx(value * root_bw, rel=1e-5), name


def test_group_leaves_out_and_takes_tuples():
    columns = {name: np.full(FREQ.size, (i + 1) * 1e-6) for i, name in enumerate(GROUP_NAMES)}
    root_bw = np.sqrt(19980.0)
    rest = noise.group_rms(FREQ, columns, GROUP_NAMES, "xota1.", ("m",), noise.PAIR + noise.LOADS)
    assert rest == pytest.approx(6e-6 * root_bw, rel=1e-9)
    both = noise.group_rms(FREQ, columns, GROUP_NAMES, ("xnet.xrinp", "xnet.xrrp"), ("r",))
    assert both == pytest.approx(np.sqrt(1 + 9) * 1e-6 * root_bw, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.group_rms(FREQ, columns, GROUP_NAMES, "xota1.", ("m",), ("xota1.",))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        noise.measure()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / noise.SPECTRA).write_text("frequency onoise_spectrum\n20 abc\n30 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        noise.measure()


def test_file_without_total_fails(tmp_path, monkeypatch):
    names = ["frequency", "onoise_r.xnet.xrinp.rbody"]
    _write(tmp_path / noise.SPECTRA, names, [[f, 1e-7] for f in FREQ])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        noise.measure()
