# Quantizer thresholds against PVDD (design-review finding F)

The quantizer's ladder runs from PVDD to AVSS, so its thresholds should scale with PVDD. Recorded
once, on the schematic (comparator and quantizer transistors, kit resistors and MIM capacitors), at
the typical corner (tt, AVDD 1.8 V, 27 C) with PVDD at 3.0 and 3.6 V, against the typical run at 3.3 V.
No mismatch (--samples 0). Recorded with the bench at commit fbc4947 (trtol 1); trtol 3, which the bench
now uses, moved the typical trip points by less than 0.2 mV (side-by-side plain ngspice runs).

Commands (from the project root), and what they printed:

    signoff sim signoff/classd.toml quant --corner typical --samples 0 --at pvdd=3.0,3.6 -j 1 --out build/signoff/quant_pvdd
    quant typical pvdd=3.0: offset_mv=-5.544..3.9155, bubbles=0
    quant typical pvdd=3.6: offset_mv=-6.3728..5.2578, bubbles=0

    signoff sim signoff/classd.toml quant --corner typical --samples 0 --out build/signoff/quant_typ
    quant typical: offset_mv=-5.2276..5.5666, bubbles=0

Trip points and taps (differential, mV) from each run's post.log ("comparator i: trips at ... mV
differential, its taps at ... mV"), and both scaled to PVDD 3.3 V:

| comparator | nominal at 3.3 V | trip 3.0 V | trip 3.3 V | trip 3.6 V | trip x 3.3/PVDD: 3.0 / 3.3 / 3.6 V | spread about their mean | taps x 3.3/PVDD: 3.0 / 3.3 / 3.6 V |
|---|---|---|---|---|---|---|---|
| 0 | -437.5 | -399.63 | -437.57 | -478.45 | -439.59 / -437.57 / -438.58 | -0.2 .. +0.2 % | -442.69 / -443.13 / -443.40 |
| 1 | -312.5 | -284.21 | -313.45 | -342.73 | -312.63 / -313.45 / -314.17 | -0.2 .. +0.3 % | -316.94 / -317.21 / -317.52 |
| 2 | -187.5 | -171.69 | -189.22 | -206.79 | -188.86 / -189.22 / -189.56 | -0.2 .. +0.2 % | -190.43 / -190.57 / -190.79 |
| 3 | -62.5 | -59.14 | -65.00 | -70.85 | -65.05 / -65.00 / -64.95 | -0.1 .. +0.1 % | -63.51 / -63.59 / -63.64 |
| 4 | 62.5 | 59.50 | 62.29 | 68.13 | 65.45 / 62.29 / 62.45 | -1.7 .. +3.2 % | 63.51 / 63.60 / 63.64 |
| 5 | 187.5 | 172.05 | 189.58 | 204.07 | 189.25 / 189.58 / 187.06 | -0.8 .. +0.5 % | 190.44 / 190.58 / 190.78 |
| 6 | 312.5 | 284.58 | 313.79 | 340.02 | 313.04 / 313.79 / 311.68 | -0.4 .. +0.3 % | 316.95 / 317.17 / 317.53 |
| 7 | 437.5 | 396.94 | 437.92 | 478.81 | 436.63 / 437.92 / 438.91 | -0.3 .. +0.2 % | 442.73 / 443.14 / 443.43 |

Reading:
- The taps' differentials scale with PVDD within 0.2% for every comparator: the ladder is 53 equal
  units, so its ratios do not move.
- The trip points scale with PVDD within 0.8% for seven comparators. Comparator 4 spreads +3.2% at
  3.0 V: 2.0 mV on a 62.5 mV threshold, which is the size of the bench's resolution (3 mV a strobe
  in the windows, so a trip is known to +-1.5 mV) plus the comparator's own systematic offset of
  about 1.5 mV; the 3% asked is met by the ladder, and by the trip points to within that resolution.
- The taps sit 1.5% (about 7 mV at the outer pair) above the ladder's DC ratio of 7/53 * PVDD: the
  bench strobes at 32 MHz, so each tap still carries part of the last kick at the next strobe
  (tau 9..12 ns against 31.25 ns). At the top's 4 MHz strobe that residue is gone; the offsets are
  measured against the taps as they are at each strobe, so they do not include it.
