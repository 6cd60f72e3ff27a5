"""Tests of the real-number model: each block's known answers (Icarus benches in tests/cases/), the
parameter file's errors, the loop's sign and gain, and Icarus against Verilator on one run.
The whole-model binaries come from make (build/model/Vtb_model, build/model/tb_model.vvp); `make unit`
builds them first, and a test without them fails."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import model_gain

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build/model/Vtb_model"
VVP = ROOT / "build/model/tb_model.vvp"
TYPICAL = ROOT / "model/params/typical_plausible.txt"
BLOCKS = ["model/expm2.sv", "model/integrator.sv", "model/lc_filter.sv", "model/half_bridge.sv",
          "model/bridge.sv", "model/quantizer.sv"]


def bench(name, tmp_path):
    """Compile tests/cases/tb_NAME.sv with the blocks in Icarus, run it, return its 'name = value' lines."""
    vvp = tmp_path / f"tb_{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", f"tb_{name}", "-o", str(vvp), *BLOCKS, f"tests/cases/tb_{name}.sv"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, check=True, capture_output=True, text=True)
    return dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))


def expm_response(a, b, u, t, x0=(0.0, 0.0)):
    """x(t) of dx/dt = A x + b u from x0, u held: eigen-decomposition (distinct eigenvalues)."""
    lam, v = np.linalg.eig(np.array(a))
    vi = np.linalg.inv(v)
    e = v @ np.diag(np.exp(lam * t)) @ vi
    phi1 = v @ np.diag((np.exp(lam * t) - 1) / lam) @ vi
    return np.real(e @ np.array(x0) + phi1 @ np.array(b) * u)


def test_integrator_known_answers(tmp_path):
    found = {k: float(v) for k, v in bench("integrator", tmp_path).items()}
    g1, gt, c = 1 / 20e3, 1 / 20e3 + 1 / 60e3 + 1 / 12766, 30e-12
    # ideal OTA: the ramp 0.5 V / (20 k 30 pF) over 1 us, less the OTA's lag; exact from the same equations
    wt = 2 * np.pi * 1e12
    a = [[-gt / c, gt / c], [wt, -wt * (1 + 1e-9)]]
    assert found["ramp_x"] == pytest.approx(expm_response(a, [-1 / c, 0.0], -0.5 * g1, 1e-6)[1], rel=1e-7)
    assert found["ramp_x"] == pytest.approx(0.5 / (20e3 * c) * 1e-6, rel=1e-5)
    assert found["reset_x"] == 0.0
    # a0 = 10: x = -a0 vs, vs = gu/gt at DC
    assert found["leak_x"] == pytest.approx(10 * 0.5 * g1 / gt, rel=1e-6)
    assert found["leak_vs"] == pytest.approx(-0.5 * g1 / gt, rel=1e-6)
    assert found["clamp_x"] == 1.2


def test_filter_known_answers(tmp_path):
    found = {k: float(v) for k, v in bench("filter", tmp_path).items()}
    assert found["dc_vload"] == pytest.approx(1.5 * 32 / (32 + 2 * 1.04), rel=1e-6)
    assert found["dc_i"] == pytest.approx(1.5 / (32 + 2 * 1.04), rel=1e-6)
    lf, rl, cf, rload = 22e-6, 1.04, 25.6e-9, 32.0
    a = [[-rl / lf, -0.5 / lf], [1 / cf, -1 / (rload * cf)]]
    step = expm_response(a, [0.5 / lf, 0.0], 0.0, 3.90625e-9, (found["dc_i"], found["dc_vload"]))
    assert found["step_i"] == pytest.approx(step[0], rel=1e-9)


def test_bridge_known_answers(tmp_path):
    # tests/cases/tb_bridge.sv: i = 0.1 A out of OUTP (into OUTN); P high 100.1..300.1 ns, N its complement
    # from 50 ns; tdel 4 ns, tdead 1.7 ns, Ron 0.7 / 0.6 ohm, diode 0.8 V, package 50 mOhm each rail.
    # Segments (ns, V(P), V(N), PVDD current): P's current leaves it, so its dead times sit on PVSS's
    # diode; N's enters, so its dead times sit on PVDD's.
    vdd_n, vss_n = 3.3 + 0.005, -0.005   # N on PVDD carries -0.1 A: PVDD rises, PVSS carries +0.1 A
    vdd_p, vss_p = 3.3 - 0.005, 0.005
    segments = [
        (54.0, -0.06, 0.06, 0.0),                           # both low sides
        (1.7, vss_n - 0.06, vdd_n + 0.8, -0.1),             # N dead: PVDD diode
        (48.4, vss_n - 0.06, vdd_n + 0.07, -0.1),           # N high side
        (1.7, vss_n - 0.8, vdd_n + 0.8, -0.1),              # both dead: P on PVSS's diode, N on PVDD's
        (198.3, vdd_p - 0.07, vss_p + 0.06, 0.1),           # P high side, N low side
        (1.7, vss_n - 0.8, vdd_n + 0.8, -0.1),              # both dead
        (194.2, vss_n - 0.06, vdd_n + 0.07, -0.1),          # P low side, N high side
    ]
    found = {k: float(v) for k, v in bench("bridge", tmp_path).items()}
    assert sum(s[0] for s in segments) == pytest.approx(500.0)
    assert found["int_p"] == pytest.approx(sum(s[0] * s[1] for s in segments) * 1e-9, rel=1e-9)
    assert found["int_n"] == pytest.approx(sum(s[0] * s[2] for s in segments) * 1e-9, rel=1e-9)
    assert found["int_dd"] == pytest.approx(sum(s[0] * s[3] for s in segments) * 1e-9, rel=1e-9)


def test_quantizer_known_answers(tmp_path):
    # X2 = -0.5 V + 2 V/us t; the bus lags a ramp by 2 V/us * 11 ns = 22 mV; decisions 1.5 ns after the
    # strobes at 100.1, 300.1, 450.1 ns: -0.3188, 0.0812, 0.3812 V against (i - 3.5) 125 mV
    found = bench("quantizer", tmp_path)
    assert (found["code_a"], found["code_b"], found["code_c"]) == ("1", "5", "7")
    assert found["d_c"] == "01111111"
    assert float(found["xbus_end"]) == pytest.approx(0.5 - 0.022, abs=1e-6)


def need(path):
    assert path.is_file(), f"{path}: missing (make {path.relative_to(ROOT)})"


def run_model(tmp_path, params_text=None, params=None, binary=None, **plus):
    """Run the model; returns (returncode, stdout + stderr, output file)."""
    binary = binary or [str(BINARY)]
    if params_text is not None:
        params = tmp_path / "params.txt"
        params.write_text(params_text)
    args = list(binary)
    if params is not None:
        args.append(f"+params={params}")
    out = tmp_path / "out.txt"
    args += [f"+out={out}"] + [f"+{k}={v}" for k, v in plus.items()]
    done = subprocess.run(args, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr, out


@pytest.mark.parametrize("edit, message", [
    (lambda t: t + "nokey_ohm = 1\n", "unknown key nokey_ohm"),
    (lambda t: t.replace("rin_ohm = 20e3", "rin_ohm ="), "rin_ohm has no value"),
    (lambda t: t.replace("rin_ohm = 20e3", "rin_ohm = 20k"), "not a number"),
    (lambda t: t.replace("rin_ohm = 20e3\n", ""), "rin_ohm missing"),
    (lambda t: t + "rin_ohm = 20e3\n", "rin_ohm given twice"),
    (lambda t: t.replace("step_s = 3.90625e-9", "step_s = 5e-9"), "outside"),
    (lambda t: t + "garbage line\n", "not 'key = value'"),
])
def test_parameter_file_errors_stop_the_run(tmp_path, edit, message):
    need(BINARY)
    code, text, _ = run_model(tmp_path, params_text=edit(TYPICAL.read_text()), tstop="1e-6")
    assert code != 0 and message in text


def test_missing_parameter_file_stops_the_run(tmp_path):
    need(BINARY)
    code, text, _ = run_model(tmp_path, params=tmp_path / "none.txt", tstop="1e-6")
    assert code != 0 and "cannot open" in text
    code, text, _ = run_model(tmp_path, tstop="1e-6")
    assert code != 0 and "no +params" in text


@pytest.mark.parametrize("vin, codes", [(0.5, (5, 7)), (-0.5, (1, 3))])
def test_dc_gain_and_sign(tmp_path, vin, codes):
    # the bridge follows +3 Vin (a swapped feedback sign latches at code 0 or 8); 50 ohm source: -0.33 %
    need(BINARY)
    code, text, out = run_model(tmp_path, params=TYPICAL, vdc=vin, tstop="40e-6", tsettle="15e-6")
    assert code == 0, text
    found = model_gain.corrected_gain(model_gain.read_record(out), vin, 60e3, 30.08e-12, 15e-6, 80)
    assert found["err_pct"] == pytest.approx(-100 * 50 / (50 + 15e3), abs=0.05)
    assert (found["code_min"], found["code_max"]) == codes


def test_idle_codes(tmp_path):
    need(BINARY)
    code, text, _ = run_model(tmp_path, params=TYPICAL, tstop="60e-6", tsettle="20e-6")
    assert code == 0, text
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    assert 3 <= int(found["code_min"]) <= int(found["code_max"]) <= 5
    assert int(found["samples"]) == 159     # whole windows that open after 20 us and close by 60 us


def test_icarus_and_verilator_agree(tmp_path):
    need(BINARY)
    need(VVP)
    runs = {}
    for name, binary in (("verilator", [str(BINARY)]), ("icarus", ["vvp", "-n", str(VVP)])):
        (tmp_path / name).mkdir()
        code, text, out = run_model(tmp_path / name, params=TYPICAL, binary=binary, vdc="0.3", tstop="20e-6")
        assert code == 0, text
        runs[name] = np.loadtxt(out, skiprows=1)
    # the same arithmetic in another order: equal to the last printed digits, codes equal
    assert runs["verilator"].shape == runs["icarus"].shape and runs["verilator"].shape[0] > 60
    assert np.array_equal(runs["verilator"][:, 3], runs["icarus"][:, 3])
    assert np.allclose(runs["verilator"], runs["icarus"], rtol=1e-9, atol=1e-10)
