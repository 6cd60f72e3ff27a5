# The quantizer's input bus lags X2 by 11 ns, which brought the sampled ripple back above 1/4 LSB
- Symptom: with the quantizer's input bus (4.24 k and 2 pF a line, built to match the taps' kickback recovery) taken into the loop model, the sampled X2 ripple at nominal RC rose from 0.24 to 0.29 LSB with Rfb2 210 k, and that design's NTF gain at RC-low passed 4; -6 dBFS codes touched 0 at RC-low.
- Run: `python3 model/loop_design.py --search` with T_BUS = 11 ns (the bus's time constant, taken as a delay).
- Cause: the comparators see X2 as it was 11 ns before the strobe, so the strobe sits 37 ns rather than 26 ns ahead of the merged pulses' centres, where the carrier triangle on X2 is larger; the lag also adds loop delay.
- Fix (this issue): the search's choice with the lag, Rfb2 180 k and Rff 60 k, with the search's NTF bound at RC-low tightened from 4 to 3 (210 k reached 3.8 there); and the output delay taken from the transistors (4.1 ns median from the clock edge to Vbr's zero crossing in the typical dcgain run, not the 12 ns first assumed). Still open: the ripple, 0.28 LSB nominal and 0.41 LSB at RC-low against 1/4 LSB; the fix to try next is a bus of shorter time constant with the taps' decoupling scaled alike (quantizer), checked on the quant bench's offsets.
- Run after: `python3 model/loop_design.py`: NTF gain 2.87 / 2.24 / 1.95 and loop gain 54.0 / 49.3 / 45.1 dB at RC-low / nominal / RC-high; idle codes 3..5 at all three, -6 dBFS codes 1..7 at RC-low and nominal, 2..6 at RC-high.
