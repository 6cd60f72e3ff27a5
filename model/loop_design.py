#!/usr/bin/env python3
"""Sampled-data design of the squarewave-driver loop: second-order CIFB, 9-level quantizer, DS-PWM.

The loop, differential, as the architecture states it (each integrator an active-RC one):

    dX1/dt = Vin/(Rin C1) - Vbr/(Rfb1 C1)
    dX2/dt = X1/(R12 C2) + Vin/(Rff C2) - Vbr/(Rfb2 C2)          Rff = Rfb2/3 (input feed-in)

The quantizer samples X2 at the comparator strobe (STROBE slots into each 250 ns sample; 7.5 is the
falling clock edge in the middle of slot 7) against the
thresholds (i - 3.5) LSB, LSB = 125 mV * PVDD/3.3 V; the code k (0..8) is taken at the next sample's
slot 0 and the bridge gives Vbr = +PVDD in k slots and -PVDD in the others, ones first in even samples,
last in odd ones, delayed by the output delay TD. Between slot edges Vin and Vbr are constant, so
X1 is a line and X2 a parabola: the model integrates each piece exactly.

The loop is not an NRZ DAC: the carrier ripple on X2 at the strobe depends on code and sample parity.
This script (1) computes that sampled ripple with the codes held, (2) linearises the loop about a code
(a code step of +1 adds one slot of 2 PVDD at the slot edge it moves, by parity), giving the loop
filter's pulse response at the strobes, its loop gain at 20 kHz and the NTF, and (3) runs the loop in
time at idle and at -6 dBFS for the code ranges and the X1, X2 peaks. It prints the chosen values,
which are the ones in spice/loop_filter.spice and rtl/pwm_gen.sv.

Run: python3 model/loop_design.py            (numpy only; a few seconds)
"""

import sys

import numpy as np

# ---- fixed by the specification and architecture -------------------------------------------------
FS = 4e6                  # sample rate, Hz
T = 1 / FS                # sample period, s
SLOTS = 8                 # slots per sample (32 MHz clock)
TAU = T / SLOTS           # slot, s
PVDD = 3.3                # V, nominal (the loop gain does not move with it: LSB and Vbr both scale)
LSB = 0.125 * PVDD / 3.3  # V, differential quantizer step
RIN = 20e3                # ohm, one unit resistor
RFB1 = 60e3               # ohm, three units in series: gain Rfb1/Rin = 3

# ---- fixed by the plan -------------------------------------------------------------------------------
C1 = 30e-12               # F per side: X1 carrier ripple within +-0.35 V diff at the fast (RC x0.76) corner
C2 = 20e-12               # F per side: keeps INT2's resistors near 100 k (area, and the summing-node currents)
TD = 4e-9                 # s, clock edge to bridge edge (kit buffers, level shifter, non-overlap, driver):
                          # 4.1 ns median in the typical transistor dcgain run (Vbr's zero crossings)
T_CMP = 1.5e-9            # s, strobe edge to decision: kit strobe buffer and StrongARM at small overdrive
T_BUS = 11e-9             # s, the quantizer's input bus (1.58 k and 4 pF a line behind OTA2's about 1 k,
                          # against kickback: 10.4 ns; 11 ns kept from the first bus) lags X2 by
                          # this time constant; taken as a pure delay, so the comparators see X2 as it was
                          # T_BUS before the strobe (exact for X2's line pieces, to second order for parabolas)
RC_CORNERS = {"RC-low (x0.76)": 0.76, "nominal": 1.0, "RC-high (x1.27)": 1.27}

# ---- chosen by choose() below; spice/loop_filter.spice and rtl/pwm_gen.sv carry the same -------------
R12 = 40e3                # ohm, two 20 k units
RFB2 = 180e3              # ohm, three Rff units of 60 k in series
RFF = RFB2 / 3            # ohm: cancels Rfb2's in-band current, so X1 carries no audio
STROBE = 7.5              # strobe phase in slots: the falling clock edge in the middle of slot 7


class Loop:
    """The loop's two integrators with exact piecewise integration."""

    def __init__(self, rc=1.0, c1=C1, c2=C2, r12=R12, rfb2=RFB2, strobe=STROBE, td=TD):
        self.k1 = 1 / (RIN * c1 * rc)        # dX1/dt per volt of Vin
        self.f1 = 1 / (RFB1 * c1 * rc)       # dX1/dt per volt of Vbr
        self.g12 = 1 / (r12 * c2 * rc)       # dX2/dt per volt of X1
        self.k2 = 3 / (rfb2 * c2 * rc)       # dX2/dt per volt of Vin (Rff = Rfb2/3)
        self.f2 = 1 / (rfb2 * c2 * rc)       # dX2/dt per volt of Vbr
        self.strobe, self.td = strobe, td

    def step(self, x1, x2, vin, vbr, h):
        """Advance (X1, X2) over h seconds with Vin and Vbr held: X1 a line, X2 a parabola."""
        a = self.k1 * vin - self.f1 * vbr
        b = self.g12 * x1 + self.k2 * vin - self.f2 * vbr
        return x1 + a * h, x2 + b * h + 0.5 * self.g12 * a * h * h

    def edges(self):
        """Times within a sample (from its slot-0 clock edge) where something changes: the bridge
        edges (slot edges plus TD) and the strobe instant; sorted, with what happens at each."""
        events = [(j * TAU + self.td, "slot", j) for j in range(SLOTS)]
        events.append((self.strobe * TAU + T_CMP - T_BUS, "strobe", None))
        return sorted(events, key=lambda e: e[0])


def level(slot, odd, k):
    """Bridge level in a slot: ones first in even samples, ones last in odd ones (DS-PWM)."""
    return (slot >= SLOTS - k) if odd else (slot < k)


def quantize(x2):
    """Thermometer count of X2 against the thresholds (i - 3.5) LSB, i = 0..7."""
    return int(np.sum(x2 > (np.arange(8) - 3.5) * LSB))


def run(loop, vin_of_t, samples, x1=0.0, x2=0.0, first_code=4):
    """Run the closed loop in time. Returns the codes, X2 at each strobe, and X1, X2 peaks.
    The bridge level of the slot that starts at a clock edge changes TD after it; the code decided
    at the strobe of sample n drives sample n+1."""
    events = loop.edges()
    code, prev_level = first_code, None
    codes, x2s, x1_peak, x2_peak = [], [], 0.0, 0.0
    t_now = 0.0
    # the bridge level before the first edge: the last slot of an odd sample at the first code
    vbr = PVDD if level(SLOTS - 1, True, code) else -PVDD
    for n in range(samples):
        odd, base, next_code = n % 2 == 1, n * T, code
        for t_rel, kind, j in events:
            t_ev = base + t_rel
            vin = vin_of_t(0.5 * (t_now + t_ev))
            x1, x2 = loop.step(x1, x2, vin, vbr, t_ev - t_now)
            t_now = t_ev
            x1_peak, x2_peak = max(x1_peak, abs(x1)), max(x2_peak, abs(x2))
            if kind == "slot":
                vbr = PVDD if level(j, odd, code) else -PVDD
            else:
                next_code = quantize(x2)
                codes.append(next_code)
                x2s.append(x2)
        code = next_code
    return np.array(codes), np.array(x2s), x1_peak, x2_peak


def sampled_ripple(loop, k):
    """Carrier ripple of X2 at the strobe with the code held at k (loop open, Vin = Vbr's mean / 3,
    X1's mean zero): half the difference of X2 at the even and the odd strobe, in volts."""
    vin = PVDD * (2 * k / SLOTS - 1) / 3
    events = loop.edges()
    x1, x2, t_now, vbr = 0.0, 0.0, 0.0, (PVDD if level(SLOTS - 1, True, k) else -PVDD)
    x1_track, x2_strobe = [], []
    for n in range(8):                      # the waveform is periodic in 2 samples; X1 drifts not
        odd, base = n % 2 == 1, n * T
        for t_rel, kind, j in events:
            x1, x2 = loop.step(x1, x2, vin, vbr, base + t_rel - t_now)
            t_now = base + t_rel
            x1_track.append(x1)
            if kind == "slot":
                vbr = PVDD if level(j, odd, k) else -PVDD
            elif n >= 4:
                x2_strobe.append(x2)
    # X2 drifts by X1's mean; remove a line fitted through the strobes of each parity.
    s = np.array(x2_strobe)
    idx = np.arange(len(s))
    trend = np.polyfit(idx, s, 1)
    resid = s - np.polyval(trend, idx)
    return 0.5 * abs(resid[0::2].mean() - resid[1::2].mean())


def x1_carrier_peak(loop, k=4):
    """Peak of X1's carrier ripple about its mean with the code held at k (loop open, Vin = Vbr's mean/3)."""
    vin = PVDD * (2 * k / SLOTS - 1) / 3
    x1, x2, t_now, vbr, track = 0.0, 0.0, 0.0, (PVDD if level(SLOTS - 1, True, k) else -PVDD), []
    for n in range(4):
        for t_rel, kind, j in loop.edges():
            x1, x2 = loop.step(x1, x2, vin, vbr, n * T + t_rel - t_now)
            t_now = n * T + t_rel
            track.append(x1)
            if kind == "slot":
                vbr = PVDD if level(j, n % 2 == 1, k) else -PVDD
    track = np.array(track)
    return 0.5 * (track.max() - track.min())


def pulse_response(loop, k=4, n_after=12):
    """X2 at the strobes after one code of +1 at sample 0 about code k, averaged over parity:
    the extra slot of +2 PVDD at slot k (even) or slot 7-k (odd), delayed by TD. In volts per code."""
    responses = []
    for odd in (False, True):
        slot = (SLOTS - 1 - k) if odd else k
        t0, t1 = slot * TAU + loop.td, (slot + 1) * TAU + loop.td
        h = []
        for n in range(n_after):
            ts = n * T + loop.strobe * TAU + T_CMP - T_BUS   # strobes of sample 0, 1, ...
            # response of X2 to a pulse of height 2 PVDD on [t0, t1] in Vbr, at time ts
            h.append(_x2_of_pulse(loop, t0, t1, ts, 2 * PVDD))
        responses.append(h)
    return np.mean(responses, axis=0)


def _x2_of_pulse(loop, t0, t1, ts, height):
    """X2(ts) from Vbr = height on [t0, t1] (zero state before): exact double integral."""
    if ts <= t0:
        return 0.0
    x1, x2 = loop.step(0.0, 0.0, 0.0, height, min(ts, t1) - t0)
    if ts > t1:
        x1, x2 = loop.step(x1, x2, 0.0, 0.0, ts - t1)
    return x2


def loop_gain(loop, k=4):
    """The linearised loop about code k. The code decided at strobe 0 drives sample 1, so
    seq[m] = -h[m-1]/LSB is the loop's response at strobe m to one LSB decided at strobe 0 (the minus:
    the bridge feeds back negatively). L(z) = sum seq[m] z^-m; the double integrator makes seq a line
    in m after a few samples, so (1 - z^-1)^2 L(z) = P(z^-1) is a polynomial, and the NTF's poles
    are the roots of (1 - z^-1)^2 + P. Returns L as a function of frequency and those roots."""
    h = pulse_response(loop, k, n_after=10)
    seq = -np.concatenate([[0.0], h]) / LSB
    m = np.arange(len(seq))
    beta, alpha = np.polyfit(m[-4:], seq[-4:], 1)  # slope first
    if np.max(np.abs(seq[-4:] - (alpha + beta * m[-4:]))) > 1e-9 * np.max(np.abs(seq)):
        raise RuntimeError("the pulse response is not yet a line: lengthen n_after")
    P = np.convolve(seq, [1.0, -2.0, 1.0])[: len(seq)]
    char = P.copy()
    char[:3] += [1.0, -2.0, 1.0]

    def L(f):
        zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / FS)
        return np.polyval(P[::-1], zi) / (1 - zi) ** 2

    return L, np.roots(char)


def linear_figures(r12, rfb2, strobe, rc):
    """Loop gain at 20 kHz (dB), NTF out-of-band peak (20 kHz..fs/2), largest NTF pole radius, and the
    worst sampled X2 ripple over codes 1..7 in LSB, for one design at one RC spread."""
    loop = Loop(rc, r12=r12, rfb2=rfb2, strobe=strobe)
    L, roots = loop_gain(loop)
    f = np.linspace(20e3, FS / 2, 1500)
    return {"lg_db": 20 * np.log10(abs(L(20e3))), "oob": float(np.max(np.abs(1 / (1 + L(f))))),
            "radius": float(np.max(np.abs(roots))),
            "ripple_lsb": max(sampled_ripple(loop, k) for k in range(1, 8)) / LSB}


def choose():
    """The design search, on the linearised loop: strobe phase 1..7.5 slots in half slots (a falling clock
    edge gives the halves), R12 in 10 k steps, Rfb2 in 30 k steps
    (so Rff = Rfb2/3 is a whole 10 k). Kept: stable at all three RC spreads, loop gain >= 45 dB at 20 kHz
    at RC-high, NTF out-of-band gain <= 2.5 at RC-high and <= 3 at RC-low (a multi-bit loop's usual
    bound for stability margin, kept at the worst spread). Among those, the least sampled ripple at
    nominal RC. Returns (R12, Rfb2, strobe, figures at nominal)."""
    best = None
    for strobe in np.arange(1.0, SLOTS, 0.5):
        for r12 in np.arange(20e3, 201e3, 10e3):
            for rfb2 in np.arange(120e3, 601e3, 30e3):
                high = linear_figures(r12, rfb2, strobe, 1.27)
                if high["radius"] >= 1 or high["lg_db"] < 45 or high["oob"] > 2.5:
                    continue
                low = linear_figures(r12, rfb2, strobe, 0.76)
                if low["radius"] >= 1 or low["oob"] > 3:
                    continue
                nom = linear_figures(r12, rfb2, strobe, 1.0)
                if best is None or nom["ripple_lsb"] < best[3]["ripple_lsb"]:
                    best = (float(r12), float(rfb2), float(strobe), nom)
    return best


def report(file=sys.stdout, search=False):
    """Print the design and its figures; True when every target below is met."""
    def p(*words):
        print(*words, file=file)

    p("squarewave-driver loop design (model/loop_design.py: ideal sampled-data model, numpy)")
    if search:
        r12, rfb2, strobe, _ = choose()
        p(f"  search result: R12 = {r12/1e3:g} k, Rfb2 = {rfb2/1e3:g} k, strobe slot = {strobe} "
          f"({'the values in use' if (r12, rfb2, strobe) == (R12, RFB2, STROBE) else 'DIFFERS from the values in use'})")
    p(f"  Rin = {RIN/1e3:g} k, Rfb1 = {RFB1/1e3:g} k, C1 = {C1*1e12:g} pF, R12 = {R12/1e3:g} k, "
      f"Rfb2 = {RFB2/1e3:g} k, Rff = {RFF/1e3:.4g} k, C2 = {C2*1e12:g} pF, strobe slot = {STROBE}, "
      f"output delay = {TD*1e9:g} ns, quantizer input lag = {T_BUS*1e9:g} ns")
    c1n = (T * PVDD / (RFB1 * C1)) * (T / (R12 * C2)) / 0.5
    c2n = T * PVDD / (RFB2 * C2) / 0.5
    p(f"  normalised feedback coefficients (per sample, full scale 0.5 V): c1 = {c1n:.3f}, c2 = {c2n:.3f}")
    met = {}
    for name, rc in RC_CORNERS.items():
        fig = linear_figures(R12, RFB2, STROBE, rc)
        p(f"  {name:16s}: loop gain at 20 kHz = {fig['lg_db']:.1f} dB; NTF out-of-band gain = {fig['oob']:.2f}; "
          f"NTF pole radius = {fig['radius']:.3f}; sampled X2 ripple (worst of codes 1..7) = "
          f"{fig['ripple_lsb']*LSB*1e3:.1f} mV = {fig['ripple_lsb']:.2f} LSB")
        met[f"stable at {name}"] = fig["radius"] < 1
        met[f"loop gain >= 45 dB at {name}"] = fig["lg_db"] >= 45
        met[f"sampled ripple < 1/4 LSB at {name}"] = fig["ripple_lsb"] < 0.25
    for name, rc in RC_CORNERS.items():
        loop = Loop(rc)
        codes, _, x1p, x2p = run(loop, lambda t: 0.0, 3000)
        c = codes[200:]
        p(f"  {name:16s}: idle codes {c.min()}..{c.max()}; X1 peak {x1p:.3f} V, X2 peak {x2p:.3f} V (differential)")
        met[f"idle codes 4+-1 at {name}"] = c.min() >= 3 and c.max() <= 5
        codes, _, x1p, x2p = run(loop, lambda t: 0.5 * np.sin(2 * np.pi * 1e3 * t), 4000)
        c = codes[200:]
        p(f"  {name:16s}: -6 dBFS 1 kHz codes {c.min()}..{c.max()}; X1 peak {x1p:.3f} V, X2 peak {x2p:.3f} V")
        met[f"-6 dBFS codes within 1..7 at {name}"] = c.min() >= 1 and c.max() <= 7
    for name, rc in RC_CORNERS.items():
        ripple = x1_carrier_peak(Loop(rc))
        p(f"  {name:16s}: X1 carrier ripple peak (code 4 held) = {ripple:.3f} V differential")
        met[f"X1 carrier ripple within +-0.35 V at {name}"] = ripple <= 0.35
    for target, ok in met.items():
        p(f"  target {target}: {'met' if ok else 'NOT MET'}")
    return all(met.values())


if __name__ == "__main__":
    report(search="--search" in sys.argv)
