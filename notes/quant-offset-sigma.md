# quant: comparator offset sigma above its 6 mV target
- Symptom: the mismatch run gave offsets -19.1 .. +25.4 mV over 160 values (row +-30 mV met), sigma 7.0 mV as signoff prints it (6.2 mV pooled about each comparator's mean), 4.3 mV at comparator 3 and 8.0 mV at comparator 0, against the 6 mV target (design-review finding R).
- Run: `signoff sim signoff/classd.toml quant --corner typical --samples 20 -j 2 --out build/signoff/quant_mc` (bench with trtol 3); then, to find the parts, plain ngspice runs of the same deck with signoff's typical header (schematic, analysis copies under build/, not committed): one device's gate moved by 8 mV or 50 mV in all eight comparators, with a 1 mV-a-strobe ramp; and 20 mismatch samples of each candidate on seeds 101..120 (not signoff's 1..20).
- Cause: the kit's nfet_01v8 mismatch is a Vth term only, 3.356 mV*um/sqrt(W*L) times its geometry factors (1.9 mV a device at 8/0.5, 6.2 mV at 2/0.3). The gate runs referred each input device 1x at the inner comparators and, at the outer ones, 2x for the two devices whose gates sit high and 0 for the two near Vt; the latch NMOS 0.2 (inner) to 0.4 (outer); the latch PMOS and the XP/XQ reset PMOS nothing within one 1 mV ramp step for a 50 mV step, the IP/IQ reset PMOS 0.04, the output inverters nothing for 8 mV. Pooled, about 4.8 mV from the input devices and 2.7 mV from the latch NMOS. The nominal offsets (+5.5 at comparator 0 to -5.2 mV at 7) add 3.4 mV rms to the figure signoff prints; their cause is not fully shown: at comparator 0's trip the bus's common mode dips 46 mV in the first ns after a strobe and the taps' 31 mV, and with the channel's 4 MHz strobe (decide bench, after the fix) comparator 0 trips 1.6 mV below its taps at typical, where the quant bench's 32 MHz strobe gives +5.3 mV, so most of it comes with the bench's strobe rate.
- Fix: input devices W*L 4 -> 8 um2 by L 0.5 -> 1 um, W 8 kept (1.25 mV a device); latch NMOS 2/0.3 -> 4/0.3 (4.0 mV a device; 4/0.5, 2.8 mV, doubled the decision time at slow, 3.3 against 1.7 ns); the quantizer keeps each node's capacitance a gate and its RC for the larger kick (14 and 31 fC a gate at 0.7 and 1.1 V, against 9 and 17 fC; at comparator 0's trip the bus's common mode now dips 40 mV and the taps' 25 mV): taps 0.5 -> 1 pF, bus 2 -> 4 pF, VCM2 1 -> 2 pF, ladder units W 1.41 -> 2.85 um (half the resistance: 59 uA from PVDD at 3.3 V), bus resistor two units -> one and a half of the new units (1.58 k); tau about 10.4 ns on the bus and 9 to 13 ns on the taps, as before. On seeds 101..120: sigma 6.01 (pooled 5.68) before, 5.72 (5.25) with the latch alone, 4.39 (3.91) with both.
- Run after: `signoff sim signoff/classd.toml quant --corner typical --samples 20 -j 2 --out build/q_new_mc`: offsets -12.7 .. +18.7 mV over 160 values (worst 18.67 mV, comparator 0 in sample 3), sigma 4.95 mV as signoff prints it, 4.09 mV pooled (2.75 at comparator 3 to 5.56 at comparator 0), bubbles 0 in all 20 samples; nominal offsets -4.86 .. +5.26 mV typical, -3.55 .. +3.56 mV slow, -4.64 .. +5.43 mV fast, bubbles 0 at all three (`--samples 0`, --out build/q_new_typ, q_new_slow, q_new_fast). Schematic.
