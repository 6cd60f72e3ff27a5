# Check: does res_high_po make thermal noise in .noise?
- Asked by the noise plan (design-review finding K); not a failure, a check made once.
- Run: plain ngspice deck at tt, 27 C: .noise of one 20 k unit (res_high_po w 1.41 l 85.64) against an ideal 20 k, each driving an open node.
- Seen: 18.208 nV/rtHz for the unit (19.99 k), 18.208 nV/rtHz for the ideal 20 k, 4kTR for 20 k = 18.208 nV/rtHz; flat between 1 and 2 kHz.
- So the kit's poly resistors are noisy as they should be; the noise bench's noise_res_uv (24.7 uV at typical) matches the hand figure 24.7 uV from 4kT*(1/Rin+1/Rfb1+1/Rcm1)*Rfb1^2*2*20 kHz*(32/34.08)^2.
