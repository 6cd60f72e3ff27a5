# half bridge drawn: dead time at slow beyond the 1 to 3 ns target
- Symptom: the pulse bench at slow on the first extracted core printed dead_ns 2.356 and dead_max_ns 3.873 (schematic with estimated wire loads: 1.171 and 2.76); the row (dead_ns > 0) holds, the architecture's 1 to 3 ns target does not.
- Run: signoff sim signoff/classd.toml pulse --corner slow (classd's [[cell]] half_bridge on build/layout/half_bridge_merged.spice), then the dead times split by edge from its pulse.dat with meas.pulse.turn_on_dead_times.
- Cause: extracted wiring the schematic did not hold: the sense node phn 15.8 fF (its NMOS sense under the gp driver, far from the NOR), nlow 7.8 fF, both charged by the 0.42/2 um sense devices at about 30 uA; pb 100 fF; gp 1.9 pF (1 pF estimated), 0.68 pF of it to OUT.
- Fix: the gp sense and the NOR placed side by side in the band (phn 7.5 fF). Not fixed: the PMOS turn-on after the NMOS turns off, 3.6 to 3.9 ns, set by nlow, pb and gp; it needs the sense or gp drivers resized, a schematic change left to the bridge's designer.
- Run after: signoff sim signoff/power_stage.toml stage --corner slow: dead_ns 1.720, dead_max_ns 3.902 (NMOS turn-on 1.72 to 1.94 ns, PMOS turn-on 3.62 to 3.90 ns).
