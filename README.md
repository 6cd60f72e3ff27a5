# squarewave-driver

Transistor-level IP on the open SKY130 kit: the audio output channel of a microcontroller. A class-D
driver takes a differential analog input and drives, from two half bridges on a 3.3 V PVDD, an off-chip
LC filter and a 32 ohm speaker. Its technique is hybrid 9-level delta-sigma to double-sided PWM
conversion: a second-order continuous-time delta-sigma loop quantizes to 9 levels at 4 MHz, and each
sample becomes one pulse of 0 to 8 slots of a 32 MHz clock, centred on the sample boundary with the bit
order reversed every sample, so that neighbouring pulses merge and the carrier sits at 2 MHz (after
Karmakar et al., "A 28-W, -102.2-dB THD+N Class-D Amplifier Using a Hybrid Delta-Sigma M-PWM Scheme",
IEEE JSSC 2020, sections II and III, scaled to a 3.3 V bridge, 9 levels and a second-order loop).

```
 VINP/VINN --Rin--+--[INT1]--X1--R12--+--[INT2]--X2--[9-level flash]--D[7:0]--[PWM logic]--+--[LS]--[HALF BRIDGE]--OUTP--L--+
                  |   C1, OTA1        |   C2, OTA2      8 StrongARM   thermo   DS-PWM 32 MHz  |                                 C  32 ohm
                  +--Rfb1-- OUTN/OUTP +--Rfb2-- OUTP/OUTN  on a PVDD  (code    bit order     +--[LS]--[HALF BRIDGE]--OUTN--L--+
                  +--Rcm1-- AVSS      +--Rff--- VINP/VINN  ladder      taken    reversed                   (off-chip filter, 150 kHz)
                                      +--Rcm2-- AVSS                   at slot 0)
 CLK 32 MHz --> PWM logic (strobe CLKC at 4 MHz) ; IBIAS 10 uA --> bias mirrors ; EN --> logic and integrator resets
```

Gain: OUTP - OUTN follows 3 (VINP - VINN). A 0.5 V peak differential input is -6 dBFS and gives 1.5 V
peak at the bridge; the inductors' 2.08 ohm sit outside the loop, so the 32 ohm load sees 32/34.08 of it,
1.41 V.

RESULTS_TABLE

## Tools this project needs

- `signoff`, the project's sign-off command (a tested command on the design machines; `signoff help`).
  It runs the benches of `signoff/classd.toml` at the typical, slow and fast corners and holds each
  figure to the locked limits in `signoff/classd.limits.toml`. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
  items, `signoff/pending`, which CI prints; SIGNOFF FAIL and SIGNOFF ERROR are failures.
- ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's `vlnggen`), the SKY130 kit under
  `$PDK_ROOT`, GNU make, Python 3 with the packages of `requirements.txt`.

## Commands

    make wave     # runs the channel at typical (the dcgain bench) and writes docs/wave.png
    make test     # the README's test command: tests of the measurement code, then signoff run

`make model` prints the sampled-data loop design (model/loop_design.py --search). `.ci/run` installs
what the run uses and calls `make test`.

![bridge nodes and load at typical](docs/wave.png)

BENCH_TIMES

## Layout of the tree

    spice/     one block a file: ota, comparator, level_shifter, half_bridge (leaf cells) and the parents
               loop_filter, quantizer, classd (the top), hand-written with the reasons for sizes beside devices
    rtl/       pwm_gen.sv, the PWM logic, and pwm_cosim.v, its one-vector wrapper for d_cosim
    benches/   the benches of signoff/classd.toml: plain ngspice decks (and dcgain.py, which runs the
               dcgain deck at both polarities side by side)
    meas/      the benches' measurement code (numpy), with tests in tests/
    model/     loop_design.py, the sampled-data design of the loop
    signoff/   classd.toml, the copy of the locked limits, pending
    notes/     one note per design failure met: symptom, run, cause, fix, run after
    docs/      review.md (the design review's findings and what shows each handled), plots
