# quant: kickback made the dual-difference comparators lose signal gain
- Symptom: the codes hardly followed the ramp; comparator 3 (taps -62.9 mV) tripped near -215 mV and comparator 4 (+62.9 mV) near +322 mV; comparators 0-2 stayed at 1 and 5-7 at 0 over the whole ramp.
- Run: first cut, `signoff sim signoff/classd.toml quant --corner typical --samples 0` (inputs straight on the comparators through the bench's 1 kohm, taps with 2 pF each); a plain-deck run at a DC input showed INP/INN dipping 150 mV at each strobe while the taps dipped 11 mV.
- Cause: each input gate takes about 14 fC at the strobe (the tail node falls from about 0.6 V); eight gates on a 1 kohm node dip far more than two gates on a 2 pF tap, so the signal pair decides at a lower common mode than the reference pair, and a dual difference is exact only at equal common modes (error about vref * dV / Vov).
- Fix: the quantizer feeds the signal pairs from a bus with the same capacitance a gate (2 pF for 8 gates, 0.5 pF a tap for 2) and the same time constant (two ladder units, 4.24 kohm, plus about 1 kohm of OTA2 against the taps' 18.5-25 kohm: 11 ns both), so the two pairs dip alike.
- Run after: the same command: offsets -5.2 .. +4.3 mV over the eight comparators, bubbles 0 (with the latch fix of quant-latch-hysteresis.md).
