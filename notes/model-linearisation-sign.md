# The linearised loop first showed NTF poles outside the unit circle
- Symptom: `model/loop_design.py` printed NTF pole radii of 2.3..3.3 and an out-of-band gain of 124 at RC-high, while the time-domain loop stayed bounded.
- Run: `python3 model/loop_design.py` (first version).
- Cause: two slips in the linearisation: the loop gain took X2's response to a code step with its own sign (the bridge feeds back negatively, so L = -h/LSB), and numpy's polyfit returns the slope first, which the tail fit read as the intercept.
- Fix: L(z) = -h/LSB; the tail is fitted slope-first, and the function now checks that the pulse response has become a line before it builds the polynomial (1 - z^-1)^2 (1 + L).
- Run after: `python3 model/loop_design.py`: radii 0.33..0.56 for the same design, NTF out-of-band gains 1.8..3.3, consistent with the time-domain code ranges.
