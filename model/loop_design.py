#!/usr/bin/env python3
"""Sampled-data design of the loop: second-order CIFB, 9-level quantizer, DS-PWM.

The loop is not an NRZ DAC: X2's carrier ripple at the strobe depends on code and sample parity.
THD+N is read on the bridge waveform one value a slot: a per-sample average aliases the PWM's
sidebands near 4 and 8 MHz into the band.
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
C1 = 27e-12               # F per side: with C2, 100 pF of MIM; X1 carrier ripple 0.335 V at RC x0.76
C2 = 23e-12               # F per side: with the resonator, -90 dB THD+N at every RC spread (finding Q)
TD = 4e-9                 # s, clock edge to bridge edge (kit buffers, level shifter, non-overlap, driver):
                          # 4.1 ns median in the typical transistor dcgain run (Vbr's zero crossings)
T_CMP = 1.5e-9            # s, strobe edge to decision: kit strobe buffer and StrongARM at small overdrive
T_BUS = 11e-9             # s, the quantizer's input bus lag (1.58 k and 4 pF behind OTA2's about 1 k: 10.4 ns;
                          # 11 ns kept from the first bus), a pure delay: exact for X2's lines, to second
                          # order for its parabolas
RC_CORNERS = {"RC-low (x0.76)": 0.76, "nominal": 1.0, "RC-high (x1.27)": 1.27}

# ---- chosen by choose() below; spice/loop_filter.spice and rtl/pwm_gen.sv carry the same -------------
R12 = 40e3                # ohm, two 20 k units
RFB2 = 180e3              # ohm, three Rff units of 60 k in series
RFF = RFB2 / 3            # ohm: cancels Rfb2's in-band current, so X1 carries no audio
STROBE = 7.5              # strobe phase in slots: the falling clock edge in the middle of slot 7
RRES = 8e6                # ohm, the resonator X2 to INT1, a T of res_high_po in spice/loop_filter.spice


# the design in use: the resonator proposal (notes/loop-resonator-proposal.md; design review, row Q), built
# PREVIOUS: the loop before the resonator, for comparison
IN_USE = dict(r12=R12, rfb2=RFB2, c1=C1, c2=C2, strobe=STROBE, rres=RRES)
PROPOSAL = IN_USE
PREVIOUS = dict(r12=40e3, rfb2=180e3, c1=30e-12, c2=20e-12, strobe=7.5, rres=None)


class Loop:
    """The loop's two integrators, differential, integrated exactly piece by piece:
        dX1/dt = Vin/(Rin C1) - Vbr/(Rfb1 C1) - X2/(Rres C1)
        dX2/dt = X1/(R12 C2) + Vin/(Rff C2) - Vbr/(Rfb2 C2),   Rff = Rfb2/3 (input feed-in)
    Between slot edges Vin and Vbr are constant, so X1 is a line and X2 a parabola (sines with a
    resonator). rres (ohm, None for none) is the resonator pair from X2 to INT1's summing nodes,
    crossed like Rfb1: an NTF zero pair at 1/(2 pi sqrt(Rres C1 R12 C2))."""

    def __init__(self, rc=1.0, c1=C1, c2=C2, r12=R12, rfb2=RFB2, strobe=STROBE, td=TD, rres=None):
        self.k1 = 1 / (RIN * c1 * rc)        # dX1/dt per volt of Vin
        self.f1 = 1 / (RFB1 * c1 * rc)       # dX1/dt per volt of Vbr
        self.r1 = 0.0 if rres is None else 1 / (rres * c1 * rc)   # dX1/dt per volt of X2 (with a minus)
        self.g12 = 1 / (r12 * c2 * rc)       # dX2/dt per volt of X1
        self.k2 = 3 / (rfb2 * c2 * rc)       # dX2/dt per volt of Vin (Rff = Rfb2/3)
        self.f2 = 1 / (rfb2 * c2 * rc)       # dX2/dt per volt of Vbr
        self.w0 = np.sqrt(self.r1 * self.g12)   # the resonator's angular frequency (0 without one)
        self.strobe, self.td = strobe, td

    def step(self, x1, x2, vin, vbr, h):
        """Advance (X1, X2) over h seconds with Vin and Vbr held. Without a resonator X1 is a line and
        X2 a parabola; with one, the state matrix A = [[0, -r1], [g12, 0]] has A^2 = -w0^2 I, so
        exp(A h) = cos(w0 h) I + sin(w0 h)/w0 A exactly (and the same for its integral)."""
        a = self.k1 * vin - self.f1 * vbr
        b = self.k2 * vin - self.f2 * vbr
        if self.r1 == 0.0:
            return x1 + a * h, x2 + (b + self.g12 * x1) * h + 0.5 * self.g12 * a * h * h
        w = self.w0
        co, s = np.cos(w * h), np.sin(w * h) / w
        q = 2 * np.sin(0.5 * w * h) ** 2 / (w * w)          # (1 - cos(w0 h)) / w0^2
        return (co * x1 - s * self.r1 * x2 + s * a - q * self.r1 * b,
                co * x2 + s * self.g12 * x1 + s * b + q * self.g12 * a)

    def edges(self):
        """Times within a sample (from its slot-0 clock edge) where something changes: the bridge
        edges (slot edges plus TD) and the strobe instant; sorted, with what happens at each."""
        events = [(j * TAU + self.td, "slot", j) for j in range(SLOTS)]
        events.append((self.strobe * TAU + T_CMP - T_BUS, "strobe", None))
        return sorted(events, key=lambda e: e[0])


def make_loop(design, rc=1.0):
    """The Loop of a design set (a dict like IN_USE) at RC spread rc."""
    return Loop(rc, c1=design["c1"], c2=design["c2"], r12=design["r12"], rfb2=design["rfb2"],
                strobe=design["strobe"], rres=design["rres"])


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


def strobe_map(loop):
    """The loop from one strobe to the next as one affine map. The state (X1, X2) at the strobe of sample
    n goes to the strobe of sample n+1 as x' = Phi x + E Vin + D[c, c', n % 2], where c drives sample n,
    c' (decided at this strobe) drives sample n+1, and Vin is held over the interval (taken at its middle).
    The bridge waveform between the two strobes is known from (c, c', parity), so D is exact for each.
    Returns (Phi, E, D with shape (9, 9, 2, 2), the strobe's time in the sample)."""
    ts = loop.strobe * TAU + T_CMP - T_BUS
    j0 = max(j for j in range(SLOTS) if j * TAU + loop.td <= ts)      # the slot running at the strobe
    marks = [(0.0, 0, j0)]                                              # (start, which sample, slot)
    marks += [(j * TAU + loop.td - ts, 0, j) for j in range(SLOTS) if j * TAU + loop.td > ts]
    marks += [(T + j * TAU + loop.td - ts, 1, j) for j in range(SLOTS) if j * TAU + loop.td <= ts]
    marks.sort()
    resp = []                                  # (X1, X2) at the next strobe from Vbr = 1 V over one piece
    for i, (t0, _, _) in enumerate(marks):
        t1 = marks[i + 1][0] if i + 1 < len(marks) else T
        x = loop.step(0.0, 0.0, 0.0, 1.0, t1 - t0)
        resp.append(loop.step(*x, 0.0, 0.0, T - t1))
    lev = np.empty((9, 9, 2, len(marks)))
    for c in range(9):
        for cn in range(9):
            for par in range(2):
                for i, (_, which, j) in enumerate(marks):
                    odd = (par == 1) == (which == 0)
                    lev[c, cn, par, i] = PVDD if level(j, odd, cn if which else c) else -PVDD
    D = lev @ np.array(resp)
    phi = np.array([loop.step(1.0, 0.0, 0.0, 0.0, T), loop.step(0.0, 1.0, 0.0, 0.0, T)]).T
    return phi, np.array(loop.step(0.0, 0.0, 1.0, 0.0, T)), D, ts


def run_fast(loops, amp, f0, samples, first_code=4, dc=0.0):
    """Run several loops at once (each its own design and RC spread) with Vin = dc + amp sin(2 pi f0 t)
    (dc may be one value a loop), strobe to strobe through strobe_map, from X1 = X2 = 0. Returns the
    codes that drive each sample, shape (samples, len(loops)). The same loop as run(), to the input's
    variation within a sample."""
    maps = [strobe_map(lp) for lp in loops]
    m = len(loops)
    p11, p12, p21, p22 = (np.array([mp[0][i, j] for mp in maps]) for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    e1, e2 = np.array([mp[1][0] for mp in maps]), np.array([mp[1][1] for mp in maps])
    d1 = np.concatenate([mp[2][..., 0].ravel() for mp in maps])
    d2 = np.concatenate([mp[2][..., 1].ravel() for mp in maps])
    t_mid = np.array([mp[3] for mp in maps]) + T / 2
    base = np.arange(m) * 162
    thresholds = (np.arange(8) - 3.5) * LSB
    x1, x2, c = np.zeros(m), np.zeros(m), np.full(m, first_code)
    codes = np.empty((samples, m), np.int8)
    w = 2 * np.pi * f0
    for n in range(samples):
        codes[n] = c
        cn = np.searchsorted(thresholds, x2)               # = quantize(x2): thresholds below X2
        idx = base + (c * 9 + cn) * 2 + (n & 1)
        v = dc + amp * np.sin(w * (n * T + t_mid))
        x1, x2 = (p11 * x1 + p12 * x2 + e1 * v + d1[idx], p21 * x1 + p22 * x2 + e2 * v + d2[idx])
        c = cn
    return codes


def bridge_slots(codes, first_odd=False):
    """The bridge waveform, one value a slot (exact: Vbr is constant over each slot, TD later), from the
    codes that drive consecutive samples, the first one odd if first_odd."""
    n = len(codes)
    odd = ((np.arange(n) + int(first_odd)) % 2 == 1)[:, None]
    j = np.arange(SLOTS)[None, :]
    k = codes.astype(int)[:, None]
    high = np.where(odd, j >= SLOTS - k, j < k)
    return (PVDD * (2.0 * high - 1.0)).ravel()


BH4 = (0.35875, 0.48829, 0.14128, 0.01168)    # 4-term Blackman-Harris


def thdn_db(x, periods, f0=1e3, band=(20.0, 20e3)):
    """THD+N of a record that holds exactly `periods` periods of its fundamental f0, in dB: 4-term
    Blackman-Harris window (periodic), power in the band's bins except the fundamental's, over the power
    in the fundamental's bins (its whole lobe, +-3 bins under coherent sampling)."""
    n = len(x)
    ph = 2 * np.pi * np.arange(n) / n
    win = BH4[0] - BH4[1] * np.cos(ph) + BH4[2] * np.cos(2 * ph) - BH4[3] * np.cos(3 * ph)
    power = np.abs(np.fft.rfft(x * win)) ** 2
    k = np.arange(len(power))
    f = k * f0 / periods
    fund = np.abs(k - periods) <= 3
    inband = (f >= band[0]) & (f <= band[1]) & ~fund
    return 10 * np.log10(power[inband].sum() / power[fund].sum())


THDN_F0, THDN_AMP, THDN_SETTLE = 1e3, 0.5, 4000     # 1 kHz, -6 dBFS (0.5 V peak diff), 1 ms settling
THDN_PERIODS = (8, 16)


def loop_thdn(loops):
    """The ideal loop's THD+N at 1 kHz, -6 dBFS on the bridge waveform, for each loop: after 1 ms of
    settling, records of 8 and 16 periods from the same start. Returns, for each loop, a dict with
    the THD+N (dB) of each record length and the code range over the 16-period record."""
    per = int(round(FS / THDN_F0))
    codes = run_fast(loops, THDN_AMP, THDN_F0, THDN_SETTLE + max(THDN_PERIODS) * per)[THDN_SETTLE:]
    out = []
    for i in range(len(loops)):
        wave = bridge_slots(codes[:, i], first_odd=THDN_SETTLE % 2 == 1)
        fig = {p: thdn_db(wave[: p * per * SLOTS], p) for p in THDN_PERIODS}
        fig["codes"] = (int(codes[:, i].min()), int(codes[:, i].max()))
        out.append(fig)
    return out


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
    the bridge feeds back negatively). L(z) = sum seq[m] z^-m. Once the pulse has passed, seq obeys the
    integrators' own recursion, whose polynomial is Q(z^-1) = 1 - 2 cos(w0 T) z^-1 + z^-2 ((1 - z^-1)^2
    without a resonator, a zero pair at w0 with one), so Q(z^-1) L(z) = P(z^-1) is a polynomial, and the
    NTF's poles are the roots of Q + P. Returns L as a function of frequency and those roots."""
    h = pulse_response(loop, k, n_after=10)
    seq = -np.concatenate([[0.0], h]) / LSB
    Q = np.array([1.0, -2.0 * np.cos(loop.w0 * T), 1.0])
    full = np.convolve(seq, Q)
    tail = full[len(seq) - 4: len(seq)]
    if np.max(np.abs(tail)) > 1e-9 * np.max(np.abs(seq)):
        raise RuntimeError("the pulse response does not yet follow the integrators' recursion: lengthen n_after")
    P = full[: len(seq)]
    char = P.copy()
    char[:3] += Q

    def L(f):
        """L(z) = P(z^-1) / Q(z^-1) at frequency f."""
        zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / FS)
        return np.polyval(P[::-1], zi) / np.polyval(Q[::-1], zi)

    return L, np.roots(char)


def linear_figures(design, rc):
    """Loop gain at 20 kHz (dB), NTF out-of-band peak (20 kHz..fs/2), largest NTF pole radius, and the
    worst sampled X2 ripple over codes 1..7 in LSB, for one design at one RC spread."""
    loop = make_loop(design, rc)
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
                d = dict(IN_USE, r12=r12, rfb2=rfb2, strobe=strobe)
                high = linear_figures(d, 1.27)
                if high["radius"] >= 1 or high["lg_db"] < 45 or high["oob"] > 2.5:
                    continue
                low = linear_figures(d, 0.76)
                if low["radius"] >= 1 or low["oob"] > 3:
                    continue
                nom = linear_figures(d, 1.0)
                if best is None or nom["ripple_lsb"] < best[3]["ripple_lsb"]:
                    best = (float(r12), float(rfb2), float(strobe), nom)
    return best


# ---- the THD+N searches (behind flags; numpy and at most two processes) ------------------------------
# The codes depend on C1 R12 C2, Rfb2 C2 and Rres C1 alone: the searches run on the normalised c1, c2
# (norm_coefficients), the strobe and the resonance; a found point is then built from whole units.

def norm_coefficients(design):
    """(c1, c2, resonator frequency at nominal RC in Hz, 0 without one) of a design."""
    c1n = T * T * PVDD / (0.5 * RFB1 * design["c1"] * design["r12"] * design["c2"])
    c2n = T * PVDD / (0.5 * design["rfb2"] * design["c2"])
    fres = 0.0 if design["rres"] is None else \
        1 / (2 * np.pi * np.sqrt(design["rres"] * design["c1"] * design["r12"] * design["c2"]))
    return c1n, c2n, fres


def design_of(c1n, c2n, strobe, fres=0.0):
    """A design with the given normalised coefficients (C1 and C2 as in use, R12 and Rfb2 not rounded)."""
    r12 = T * T * PVDD / (0.5 * RFB1 * C1 * C2 * c1n)
    rres = None if fres == 0 else 1 / ((2 * np.pi * fres) ** 2 * C1 * r12 * C2)
    return dict(r12=r12, rfb2=T * PVDD / (0.5 * C2 * c2n), c1=C1, c2=C2, strobe=strobe, rres=rres)


def _grid_chunk(points):
    """THD+N (8 and 16 periods), -6 dBFS code range and idle code range of (c1, c2, strobe, fres, rc)."""
    loops = [make_loop(design_of(*pt[:4]), pt[4]) for pt in points]
    figs = loop_thdn(loops)
    idle = run_fast(loops, 0.0, 0.0, 2000)[200:]
    return [(pt, fg[8], fg[16], fg["codes"], (int(idle[:, i].min()), int(idle[:, i].max())))
            for i, (pt, fg) in enumerate(zip(points, figs))]


def thdn_grid(c1s, c2s, strobes, fress, processes=2):
    """Evaluate every (c1, c2, strobe, fres) at the three RC spreads. Returns rows
    (worst THD+N over spreads and record lengths, codes and idle within target at every spread, point,
    {rc: (thdn8, thdn16, codes, idle)}), best first."""
    from multiprocessing import Pool
    spreads = tuple(RC_CORNERS.values())
    points = [(a, b, s, f, rc) for s in strobes for f in fress for a in c1s for b in c2s for rc in spreads]
    chunks = [points[i:i + 1600] for i in range(0, len(points), 1600)]
    with Pool(processes) as pool:
        results = [r for chunk in pool.map(_grid_chunk, chunks) for r in chunk]
    by_point = {}
    for pt, t8, t16, codes, idle in results:
        by_point.setdefault(pt[:4], {})[pt[4]] = (t8, t16, codes, idle)
    rows = []
    for pt, v in by_point.items():
        worst = max(max(t8, t16) for t8, t16, _, _ in v.values())
        ok = all(c[0] >= 1 and c[1] <= 7 and i[0] >= 3 and i[1] <= 5 for _, _, c, i in v.values())
        rows.append((worst, ok, pt, v))
    return sorted(rows, key=lambda r: r[0])


def print_grid(rows, title, n=12, file=sys.stdout):
    """Print the n best rows of thdn_grid that meet the code ranges, and the best with no code limit."""
    print(f"  {title}: {len(rows)} points; {sum(r[1] for r in rows)} with -6 dBFS codes 1..7 and idle "
          f"codes 3..5 at every spread. Best of those (worst THD+N over spreads and lengths first):", file=file)
    for worst, _, (a, b, s, f), v in [r for r in rows if r[1]][:n]:
        figs = "  ".join(f"x{rc}: {v[rc][0]:.1f}/{v[rc][1]:.1f} codes {v[rc][2][0]}..{v[rc][2][1]}" for rc in sorted(v))
        print(f"    {worst:6.1f} dB  c1 {a:.3f} c2 {b:.3f} strobe {s} " +
              (f"resonator {f/1e3:.1f} kHz" if f else "no resonator") + f"  | {figs}", file=file)
    unconstrained = rows[0]
    print(f"    (best with no code limit: {unconstrained[0]:.1f} dB at c1 {unconstrained[2][0]:.3f} "
          f"c2 {unconstrained[2][1]:.3f} strobe {unconstrained[2][2]})", file=file)


def thdn_search(file=sys.stdout):
    """Coefficients and strobe alone: c1 0.20..0.70, c2 0.30..1.00, strobe 1..7.5 in half slots."""
    rows = thdn_grid(np.round(np.arange(0.20, 0.7001, 0.025), 4), np.round(np.arange(0.30, 1.0001, 0.035), 4),
                     np.arange(1.0, SLOTS, 0.5), (0.0,))
    print_grid(rows, "THD+N search, coefficients and strobe", file=file)


def resonator_search(file=sys.stdout):
    """With a resonator pair from X2 to INT1: c1 0.24..0.32, c2 0.33..0.45, resonance 8..14 kHz, strobe 7.5."""
    rows = thdn_grid(np.round(np.arange(0.24, 0.3201, 0.01), 4), np.round(np.arange(0.33, 0.4501, 0.01), 4),
                     (7.5,), np.arange(8e3, 14.01e3, 500.0))
    print_grid(rows, "THD+N search with a resonator (X2 to INT1)", file=file)


def dc_gain_errors(design, vin=0.5, samples=40000, settle=2000):
    """The ideal loop's gain error in % at +vin and -vin for each RC spread: the bridge's mean level over
    `samples` after settling at a DC input, against 3 Vin. Without a resonator it is set only by X1's
    change over the window; with one, X2's DC level feeds INT1 through Rres."""
    spreads = list(RC_CORNERS.values())
    loops = [make_loop(design, rc) for rc in spreads for _ in (0, 1)]
    dc = np.array([vin, -vin] * len(spreads))
    codes = run_fast(loops, 0.0, 0.0, settle + samples, dc=dc)[settle:]
    mean = np.mean(PVDD * (2 * codes / SLOTS - 1), axis=0)
    err = 100 * (mean / (3 * dc) - 1)
    return [(err[2 * i], err[2 * i + 1]) for i in range(len(spreads))]


def report(design=None, file=sys.stdout, search=False):
    """Print the design and its figures; True when every target below is met: (1) the linearised loop
    about code 4 at each RC spread (loop gain at 20 kHz, NTF out-of-band gain and poles) and the sampled
    X2 ripple with the codes held, (2) the loop in time at idle and -6 dBFS (code ranges, X1, X2 peaks),
    (3) X1's carrier ripple, (4) the ideal loop's THD+N at 1 kHz, -6 dBFS on the bridge waveform
    (finding Q), (5) the ideal loop's DC gain errors."""
    design = IN_USE if design is None else design

    def p(*words):
        print(*words, file=file)

    p("squarewave-driver loop design (model/loop_design.py: ideal sampled-data model, numpy)")
    if search:
        r12, rfb2, strobe, _ = choose()
        p(f"  search result: R12 = {r12/1e3:g} k, Rfb2 = {rfb2/1e3:g} k, strobe slot = {strobe} "
          f"({'the values in use' if (r12, rfb2, strobe) == (R12, RFB2, STROBE) else 'DIFFERS from the values in use'})")
    res = "none" if design["rres"] is None else f"{design['rres']/1e6:g} Mohm (X2 to INT1, crossed)"
    p(f"  {'values in use' if design is IN_USE else 'the loop before the resonator'}: "
      f"Rin = {RIN/1e3:g} k, Rfb1 = {RFB1/1e3:g} k, C1 = {design['c1']*1e12:g} pF, R12 = {design['r12']/1e3:g} k, "
      f"Rfb2 = {design['rfb2']/1e3:g} k, Rff = {design['rfb2']/3e3:.4g} k, C2 = {design['c2']*1e12:g} pF, "
      f"resonator = {res}, strobe slot = {design['strobe']}, "
      f"output delay = {TD*1e9:g} ns, quantizer input lag = {T_BUS*1e9:g} ns")
    c1n, c2n, fres = norm_coefficients(design)
    p(f"  normalised feedback coefficients (per sample, full scale 0.5 V): c1 = {c1n:.3f}, c2 = {c2n:.3f}"
      + (f"; resonance {fres/1e3:.2f} kHz at nominal RC (x1/rc at a spread)" if fres else ""))
    met = {}
    for name, rc in RC_CORNERS.items():
        fig = linear_figures(design, rc)
        p(f"  {name:16s}: loop gain at 20 kHz = {fig['lg_db']:.1f} dB; NTF out-of-band gain = {fig['oob']:.2f}; "
          f"NTF pole radius = {fig['radius']:.3f}; sampled X2 ripple (worst of codes 1..7) = "
          f"{fig['ripple_lsb']*LSB*1e3:.1f} mV = {fig['ripple_lsb']:.2f} LSB")
        met[f"stable at {name}"] = fig["radius"] < 1
        met[f"loop gain >= 45 dB at {name}"] = fig["lg_db"] >= 45
        met[f"sampled ripple < 1/4 LSB at {name}"] = fig["ripple_lsb"] < 0.25
    for name, rc in RC_CORNERS.items():
        loop = make_loop(design, rc)
        codes, _, x1p, x2p = run(loop, lambda t: 0.0, 3000)
        c = codes[200:]
        p(f"  {name:16s}: idle codes {c.min()}..{c.max()}; X1 peak {x1p:.3f} V, X2 peak {x2p:.3f} V (differential)")
        met[f"idle codes 4+-1 at {name}"] = c.min() >= 3 and c.max() <= 5
        codes, _, x1p, x2p = run(loop, lambda t: 0.5 * np.sin(2 * np.pi * 1e3 * t), 4000)
        c = codes[200:]
        p(f"  {name:16s}: -6 dBFS 1 kHz codes {c.min()}..{c.max()}; X1 peak {x1p:.3f} V, X2 peak {x2p:.3f} V")
        met[f"-6 dBFS codes within 1..7 at {name}"] = c.min() >= 1 and c.max() <= 7
    for name, rc in RC_CORNERS.items():
        ripple = x1_carrier_peak(make_loop(design, rc))
        p(f"  {name:16s}: X1 carrier ripple peak (code 4 held) = {ripple:.3f} V differential")
        met[f"X1 carrier ripple within +-0.35 V at {name}"] = ripple <= 0.35
    p("  THD+N of the ideal loop, 1 kHz at -6 dBFS (0.5 V peak in), on the bridge waveform (exact, one value a")
    p(f"  slot), after {THDN_SETTLE/FS*1e3:g} ms, 4-term Blackman-Harris, 20 Hz-20 kHz, fundamental's bins +-3 excluded:")
    figs = loop_thdn([make_loop(design, rc) for rc in RC_CORNERS.values()])
    for (name, rc), fg in zip(RC_CORNERS.items(), figs):
        p(f"  {name:16s}: THD+N {fg[8]:.1f} dB (8 periods), {fg[16]:.1f} dB (16 periods); "
          f"codes over the 16 periods {fg['codes'][0]}..{fg['codes'][1]}")
        met[f"THD+N <= -90 dB (both lengths) at {name}"] = max(fg[8], fg[16]) <= -90
        met[f"-6 dBFS codes within 1..7 over 16 periods at {name}"] = fg["codes"][0] >= 1 and fg["codes"][1] <= 7
    for name, e in zip(RC_CORNERS, dc_gain_errors(design)):
        p(f"  {name:16s}: DC gain error of the ideal loop at +0.5 / -0.5 V (10 ms mean) = {e[0]:+.3f} / {e[1]:+.3f} %")
    for target, ok in met.items():
        p(f"  target {target}: {'met' if ok else 'NOT MET'}")
    return all(met.values())


# flags: --previous (the loop before the resonator), --search (plus choose()), --thdn-search (5-15 min),
# --resonator-search (3-5 min)
if __name__ == "__main__":
    if "--thdn-search" in sys.argv:
        thdn_search()
    elif "--resonator-search" in sys.argv:
        resonator_search()
    else:
        report(PREVIOUS if "--previous" in sys.argv else IN_USE, search="--search" in sys.argv)
