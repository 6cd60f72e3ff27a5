# The model's X1 has no spike at the bridge edges: its X1 peaks read 13 to 15 % low
- Symptom: `make compare`'s idle X1 peak is 0.236 V on the model against 0.279 V on the transistors at typical (0.244 V with OTA1's pole from model/intlag.sp), 0.403 / 0.475 V at fast; at +0.5 V the transistors' peak, 0.447 V at 4.72 us, stands 39 mV beyond the apex of its ramp.
- Run: the typical compare's transistor records (f361712, build/cmp/typ_base), X1 read every 2 ns across the bridge edges and set against the line of its ramp after the edge.
- Cause: at each bridge edge the transistors' X1 jumps 22 to 40 mV away from its new slope within 2 to 4 ns and rejoins its ramp about 10 ns later (+22.5, +23.6, +14.3, +7.7, +3.7 mV at 2, 4, 6, 8, 10 ns, idle): the bridge's current step lifts INT1's summing node before OTA1 answers, and C1 carries the lift to X1. The model's integrator has no summing-node capacitance and an OTA that drives X1 as a voltage source, so its X1 cannot step. The spike's area, about 0.15 V ns, moves X2 by 0.16 mV through R12: the loop does not see it, the X1 peaks do.
- Fix: none in this step. A summing-node capacitance and an OTA output that the summing node can lift through C1 in model/integrator.sv would carry it, with their values from an integrator block run such as model/intlag.sp.
- Run after: none.
