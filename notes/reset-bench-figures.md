# The reset bench printed its samples as figures, then failed on vector indexing
- Symptom: the first reset bench gave figures es1..ed2 as ranges (its .meas lines print `name = number`); the next version failed with "&time[$&n]: no such variable".
- Run: `signoff sim signoff/classd.toml reset --corner typical` (benches/reset.sp, first two versions).
- Cause: `meas tran ... find ... at=` prints each result as a figure; an echo cannot index a vector with `$&v[$&n]`.
- Fix: the waveforms are linearized to a uniform step, each sample is taken with `let x = v[n]` and echoed in a line that is not `name = number`; the only figures are the two named recovery figures reset_dx1_mv and reset_dx2_mv, printed on purpose.
- Run after: same command: `reset typical: reset_dx1_mv=0.031257, reset_dx2_mv=0.023544`, and the echo table of notes/reset-latch.md.
