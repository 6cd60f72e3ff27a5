# quant: comparator offset sigma above its 6 mV target
- Symptom: the mismatch run gives offsets -19.1 .. +25.4 mV over 160 values (row +-30 mV met), sigma 7.0 mV as signoff prints it (6.2 mV pooled about each comparator's mean), 4.3 mV at comparator 3 and 8.0 mV at comparator 0, against the 3.7 mV estimated and the 6 mV target.
- Run: `signoff sim signoff/classd.toml quant --corner typical --samples 20 -j 2 --out build/signoff/quant_mc` (bench with trtol 3).
- Cause (analysis, not yet shown by a sweep): at an outer threshold one gate of each pair sits near 0.6-0.7 V, so each side's current comes mostly from one strong device and its Vth error is referred about 2x instead of 1x; the latch PMOS (W*L 0.6 um2, 10.7 mV a pair) is divided by a smaller integration gain than the 4 taken; the systematic part (up to +6.8 mV mean at comparator 0) adds.
- Fix (not made in this cut): input devices W*L 4 -> 8 um2 (W 16, L 0.5, with the bus and tap capacitors doubled to keep the kick per node), latch PMOS and NMOS W*L 0.6 -> 2 um2; expected about 4.5 mV at the outer comparators.
- Run after: not run yet.
