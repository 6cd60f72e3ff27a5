# quant: false latch decisions at the slow corner from loose time-step control
- Symptom: at slow the measurement failed ("the decision changes 17 times"): comparator 0 decided 1 for 14 strobes with its input 60 mV below its taps, then chattered; at fast one comparator changed 3 times.
- Run: `signoff sim signoff/classd.toml quant --corner slow --samples 0` (and fast); the same deck cut to 700 ns as plain ngspice gave D0 = 1 from the 6th strobe with the bench's step (tmax 10 ns, trtol 7) and with tmax 1 ns, and D0 = 0 throughout with a 20 ps step, with reltol 1e-4 or with trtol 1.
- Cause: numerical, not the circuit: the truncation-error control let the regeneration start with too coarse steps, so the latch resolved the wrong way although IP/IQ showed the right imbalance in the fine-step run.
- Fix: first `.option trtol=1`, then `.option trtol=3` in benches/quant.sp: on the 700 ns cut trtol 1, 2, 3 and method=gear all decide right, and on the whole typical run trtol 3 took 78 s against 111 s for trtol 1 (side by side, plain ngspice) with trip points within 0.2 mV; the ramp was also cut to 200 strobes (3 mV a strobe in +-30 mV windows).
- Run after (trtol 3): slow offsets -3.7 .. +3.5 mV, fast -8.4 .. +6.1 mV, bubbles 0 at both (same commands, --out build/signoff/quant_slow and quant_fast).
