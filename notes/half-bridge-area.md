# half bridge drawn 28 % over the architecture's area budget
- Symptom: the drawn half bridge (commit 37417b1) was 90.38 x 424.88 um, 0.0384 mm2 against the architecture's 0.03 mm2 a half bridge; the decap's strip (112 units of 10/10 um, 30 pF, with its ring and damping resistor) took about 0.017 mm2 of it.
- Run: `signoff sim signoff/classd.toml pulse --corner C --schematic -j 1` on copies of the project with the decap's count and resistor changed (typical unless said): 112 units with 15 ohm (as drawn) rail_dev_v 0.273 V, 56 with 20 ohm 0.293, 56 with 15 ohm 0.285, 49 with 15 ohm 0.301, 28 with 25 ohm 0.368; at slow 112 / 56 with 20 ohm 0.244 / 0.269; at fast 112 / 49 0.310 / 0.327. The largest PVDD - PVSS deviation from its setting 5 to 10 ns after each OUTP edge: 7.0 mV (112), 7.2 mV (49), 8.6 mV (28). peak_pct, dead_ns, overshoot_v, undershoot_v and diode_pc moved by under 0.01 % / 0.01 ns / 3 mV / 3 mV / 0.001 pC across all of them.
- Cause: the decap was sized on the charge of an edge when the damped ring was first cured (notes/rail-ring-damping.md); with the series resistor it is the damping, not the stored charge, that matters, and a quarter of the capacitance still ends the ring within 5 ns. The edge's first dip is the price: 0.27 to 0.37 V from 30 to 7.5 pF.
- Fix: 49 units (13 pF, seven rows of seven) behind the same 15 ohm (1.2 x sqrt(4 nH / 25 pF) a leg): the cell is 90.38 x 329.93 um, 0.0298 mm2 (`make`, build/layout/draw.log).
- Run after: `signoff run signoff/power_stage.toml` on the new drawing (commit e382b6c less a comment): SIGNOFF PASS in 4.5 min, stage.peak_pct 99.98 / 100.36 %, dead_ns 1.77, rail_dev_v 0.30 V at slow (extracted); the pulse bench at the six crossings on the extracted core (doc/crossings.md): rail_dev_v 0.25 to 0.48 V against 0.20 to 0.39 V on the first drawing, every other figure within 0.02 ns, 0.02 V and 1.7 pC. The whole-channel figures at every corner come from the CI run named in the README.
