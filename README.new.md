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
                  +--Rres-- X2N/X2P   +--Rff--- VINP/VINN  ladder      taken    reversed                   (off-chip filter, 150 kHz)
                  (resonator, 8 Mohm) +--Rcm2-- AVSS                   at slot 0)
 CLK 32 MHz --> PWM logic (strobe CLKC at 4 MHz) ; IBIAS 10 uA --> bias mirrors ; EN --> logic and integrator resets
```

OUTP - OUTN follows 3 (VINP - VINN): 0.5 V peak differential in is -6 dBFS, 1.5 V peak at the bridge
and 1.41 V at the load (the inductors' 2.08 ohm sit outside the loop). Supplies: AVDD and DVDD 1.62 to
1.98 V, PVDD 3.0 to 3.6 V, -40 to 85 C; IBIAS 10 uA into the pin; CLK 32 MHz. Keep EN low until the
supplies are up and 2.5 us more (the OTAs' bias); while EN is low both bridge nodes sit at PVSS and the
integrators are held in reset. A stopped clock with EN high is not detected yet: hold EN low whenever
the clock may stop. Pins, levels, timing and the design of each block: doc/datasheet.md.

## Results

RESULTS

## How to run it

    make          # the PWM logic's d_cosim library, the real-number model, and the drawn half bridge
                  # (drawn, extracted, fingers merged) into build/
    make test     # the test command: the measurement code's tests, then signoff run on
                  # signoff/classd.toml and signoff/power_stage.toml
    make compare  # the model against 27.5 us transistor runs at idle and +0.5 V, typical
    make tone     # the model against a 270 us transistor run of a 4 kHz tone, typical (hours)
    make plots    # the datasheet's model plots; make wave: doc/wave.png; make layout-png
    make model    # the sampled-data loop design with its search (model/loop_design.py)

One bench at one corner while designing: `signoff sim signoff/classd.toml BENCH --corner typical`
(benches: signoff/classd.toml; what each measures and prints: doc/datasheet.md, Verification). The
records outside CI and their commands: doc/powerup.md (power-up, enable), doc/tone.md,
doc/merge_vs_fingers.md, doc/crossings.md, doc/quant_pvdd.md.

`.ci/run` installs what the run uses and calls `make test`; its last lines print signoff/pending.

## Tools it needs

- `signoff`, the project's sign-off command (a tested command on the design machines; `signoff help`).
  It runs the benches of `signoff/classd.toml` at the typical, slow and fast corners and holds each
  figure to the locked limits in `signoff/classd.limits.toml`; `signoff/power_stage.toml` judges the
  drawn half bridge. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
  means that everything that failed is on the list of open items, `signoff/pending`, which CI prints;
  SIGNOFF FAIL and SIGNOFF ERROR are failures.
- ngspice 45 with XSPICE and d_cosim, Verilator (also through ngspice's `vlnggen`), Icarus Verilog
  (the reset test), the stock OpenROAD flow under `$FLOW_HOME` with yosys and openroad, Magic,
  KLayout and netgen (the drawn core), the SKY130 kit under `$PDK_ROOT`, GNU make, Python 3 with the
  packages of `requirements.txt`.

## Bench times

BENCHTIMES

## Layout of the tree

    spice/     one block a file: ota, ota_n (OTA1), comparator, level_shifter, half_bridge (leaf cells)
               and the parents loop_filter, quantizer, classd (the top)
    rtl/       pwm_gen.sv (the PWM logic), overload.sv, pwm_cosim.v (the one-vector d_cosim wrapper)
    benches/   the benches of signoff/classd.toml and signoff/power_stage.toml: plain ngspice decks
               (dcgain.py and flow.py are command benches); crossings.toml (records only)
    meas/      the benches' measurement code (numpy), with tests in tests/
    model/     loop_design.py (the sampled-data loop design); the real-number model, one block a file,
               and its testbenches; the model benches (thdn, gain, compare, tone, plots, logic) with
               params.py and the block decks they run at the corner
    flow/      the stock OpenROAD flow's config and the one script around it
    layout/    half_bridge.tcl (the drawn half bridge, Magic Tcl), extract.tcl, merge.py, plot.py
    signoff/   classd.toml, power_stage.toml, the copies of the locked limits, pending
    tests/     tests of the measurement code; cases/ (the model's block benches), faults/ (the planted
               faults, each a patch whose first lines say it is a deliberate test bug)
    notes/     one note per design failure met: symptom, run, cause, fix, run after
    doc/       datasheet.md, design_review.rst, changes.md (each step's records), the records above,
               the plots
