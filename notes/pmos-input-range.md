# PMOS input pair cannot take a 0.5 V summing node at AVDD 1.62 V
- Symptom: a pfet_01v8 500/1 at 50 uA needs |Vgs| 1.00 V (tt, 27 C), 1.14 V (ss, -40 C), 0.89 V (ff, 85 C); with its tail at AVDD 1.62 V the input could not exceed about 0.35 V at slow.
- Run: /tmp device deck (tt/ss/ff .op of the pair alone), then the OTA's open-loop deck at ss: tail node 1.387 V at inputs 0.25 V (0.23 V across the tail).
- Cause: sky130's 1.8 V PMOS threshold is about 1 V, not the 0.5-0.6 V the 0.5 V summing-node plan assumed.
- Fix: both summing nodes held near 0.25 V: Rcm1 = 4.48 k, Rcm2 = 6.34 k (calculation in spice/loop_filter.spice); costs noise gain 17.4 instead of 8.7 and resistor noise 24.7 uV instead of about 18 uV.
- Run after: signoff sim stb at slow/typical/fast: vsum1_v 0.241/0.250/0.258 V, vsum2_v 0.234/0.250/0.266 V, all four phase-margin rows met.
