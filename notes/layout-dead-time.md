# half bridge drawn: dead time at slow beyond the 1 to 3 ns target
- Symptom: the pulse bench at slow on the first extracted core printed dead_ns 2.356 and dead_max_ns 3.873 (schematic with estimated wire loads: 1.171 and 2.76); the row (dead_ns > 0) holds, the architecture's 1 to 3 ns target does not.
- Run: signoff sim signoff/classd.toml pulse --corner slow (classd's [[cell]] half_bridge on build/layout/half_bridge_merged.spice), then the dead times split by edge from its pulse.dat with meas.pulse.turn_on_dead_times.
- Cause: extracted wiring the schematic did not hold: the sense node phn 15.8 fF (its NMOS sense under the gp driver, far from the NOR), nlow 7.8 fF, both charged by the 0.42/2 um sense devices at about 30 uA; pb 100 fF; gp 1.9 pF (1 pF estimated), 0.68 pF of it to OUT.
- Fix: the gp sense and the NOR placed side by side in the band (phn 7.5 fF). Then (timing the chain on the extracted core at slow: gn at 10% +1.47 ns, nlow at 50% +4.14 ns, pb +4.89 ns, gp drive at 10% +5.25 ns after in2 rises) the nlow sense's weak PMOS went from 0.42/2 to 0.84/1 um (four times the current). That made a hard falling edge at fast kick gp 0.38 V below PVDD through the PMOS's Cgd and 0.7 pF of gp-to-OUT wiring, over the 0.36 V line (dead_ns -0.22 ns; with 0.42/2 it had reached 0.35 V, 8 mV short of it): gp's pull-up PMOS went from 400 to 520 um (fingers 5 to 6.5 um, the band 3 um taller).
- Run after: signoff sim signoff/power_stage.toml stage --corner slow after the sense move: dead_ns 1.720, dead_max_ns 3.902. After the resize, `signoff sim signoff/classd.toml pulse -j 3` (extracted core): dead_ns 1.67 / 1.77 / 1.55 ns and dead_max_ns 1.98 / 2.17 / 1.84 ns at typical / slow / fast; gp's kick 0.26 / 0.21 / 0.30 V against lines of 0.33 / 0.30 / 0.36 V; diode_pc 40.5 / 41.7 / 38.6 pC (81 to 102 pC before).
