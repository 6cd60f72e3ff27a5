# half bridge layout: diffusion more than 15 um from a tap (latch-up rules)
- Symptom: Magic's full rules on the first full drawing found 1239 LU.3 (P-diff distance to N-tap must be < 15 um) in the PMOS array and 280 LU.2 (N-diff to P-tap) in the decap; nothing else.
- Run: layout/half_bridge.tcl (arrays 25 x 88 and 8 x 85 fingers, decap 7 units a row, taps only in the rings), then Magic `drc style drc(full)`, `drc check` on the GDS read back, as signoff's Magic DRC does.
- Cause: with taps only in the two rings, the middle of a 70 um wide array or decap row lies about 35 um from the nearest tap.
- Fix: arrays and decap drawn in segments between tap columns (22 fingers, 16 to 18 fingers, 2 decap units a segment; n+ on PVDD in the PMOS array, p+ on PVSS in the NMOS array and decap), each column on its own m2 column to the rail's stripes; the NMOS array became 10 x 68 fingers.
- Run after: Magic drc(full) clean; `signoff run signoff/power_stage.toml --only drc,lvs,pex`: drc PASS (KLayout deck and Magic), lvs PASS (27 devices, 4 ports).
