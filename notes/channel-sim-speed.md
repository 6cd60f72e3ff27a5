# The whole-channel transient took twice the time points it needs: XSPICE had cut trtol to 1 (finding P)
- Symptom: the dcgain deck advanced about 1 us of circuit time a minute on a loaded core (26 min a run in CI). Profiled at typical, +0.5 V, commit f3617ea (rails already damped): 105 time points a 31.25 ns slot while switching, 78 with EN low; 69 % of them in the 1.56 ns after each clock edge; 8 ms a point (5 Newton iterations; 70 % device loading, 2666 equations).
- Run: the deck that benches/dcgain.py writes (the corner's header and cells, then benches/dcgain.sp read in) as a plain `ngspice -b run.sp` on one thread with `rusage all` after `run`; tries cut to 4 us (`.tran 0.5n 4u 0 5n`), two side by side; points a slot from the time column, 3-4 us (switching) and 1-2 us (EN low). Points a slot while switching: base 105.5; `set xtrtol=3` 64.2, 4 59.9, 5 52.4, 7 45.3 (29020f5); with xtrtol 3, tmax 15 ns 65.3, itl4 30 and abstol 1e-11 unchanged; gear with xtrtol 5 87.8; minbreak 1.1 ns 101 (29020f5, trtol 1), but it drops an edge's first breakpoint whenever a point lands within 1.1 ns before it, and a rising clock edge was then crossed in one 1.3 ns step; bypass=1 chatters with EN low (305 a slot; 1.6 against 2.6 us a minute, 29020f5); chgtol 1e-13 44.5, but at slow 30 decisions wrong by over 100 mV and gain -0.150 %; chgtol 3e-14 moved the X1 and X2 peaks by 0.04 V at slow; a clock without breakpoints (a B-source, one helper breakpoint an edge) 45, but the edges were stepped over. Latch check on 18 us records at slow, +0.5 V, with the bus BP/BN and the taps saved: `python3 -m meas.decisions check.txt` counts decisions wrong by over 100 mV after 4 us: trtol 1, xtrtol 3, 5, 6 and reltol 1e-4 (to 8 us) none, xtrtol 7 19 (codes reach 8, gain -0.441 % against -0.30 %); xtrtol 6 at slow -0.5 V and at fast +0.5 V none. Again on main's resized comparator (e6b734e, merged here), slow +0.5 V: trtol 1 / xtrtol 5 / 6 / 7 none / none / none / none over 100 mV, gain -0.305 / -0.296 / -0.310 / -0.319 %, X1 peak 0.196 / 0.195 / 0.198 / 0.228 V.
- Cause: with any XSPICE A device in the circuit, ngspice lowers trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"; `.option trtol` is overridden, the variable xtrtol is not), so the truncation error asks for twice the points of trtol 5. This, not the event path, made the XSPICE deck dear: d_cosim's backups are 8-14 points in 4 us. What sets the steps now: each clock edge's source breakpoints (the step cut to 0.1 of the 1 ns ramp at its start, and to 0.1 of the last step at its end, from where it grows back 2x a step: 10 of a quiet edge's 24 points), the two kit clock buffers switching, and the bridge transitions after the rising edges. The breakpoints make ngspice resolve the kit buffers' edges (the truncation error sees little of their small charges), so they stay. At trtol 7 the steps through the StrongARM regeneration grow past the latch's time constant and the trapezoidal rule turns its sign: latches resolve the wrong way.
- Fix: `set xtrtol=5` before `run` in benches/dcgain.sp, idle.sp, eff.sp and wave.sp, one setting below 6, the highest that decided as trtol 1 does with the first-cut comparator (the resized one holds at 7, whose X1 peak already drifts); nothing in spice/ changed. Check the latches again (a slow record through meas.decisions) when the comparator or its strobe changes: a slower latch moves the limit down. f3617ea's supply ramps, with a corner 1 ps after zero, stopped the idle deck at 1e-14 s ("timestep too small") at every corner with trtol 1 to 4; ramps that start at their own first point ran, and main's 4b64ed3 has since made them PULSE sources.
- Run after: the full decks at typical, f3617ea (trtol 1) and this branch side by side, one thread each, transient CPU: dcgain +0.5 V 467 s against 238 s (1.96 times; 2.31 against 4.54 us a minute; 58528 against 29341 points, 287157 against 149565 iterations), -0.5 V 486 s against 253 s (1.92), idle 354 s against 183 s (1.93; both with the ramp fix), eff 385 s against 202 s (1.91); 29020f5 (the review's deck, rails ringing) 464 s against 222 s (2.09). After the merge of main 4b64ed3 (resized comparator), the same deck with xtrtol 1 and 5 side by side: 348 s against 173 s (2.02 times, 3.1 against 6.2 us a minute on a quieter machine), gain_err_pct -0.3464 / -0.3469 %, X1 peak 0.276 / 0.277 V, X2 peak 0.347 / 0.351 V, codes 5..7 both. `signoff sim signoff/classd.toml dcgain --corner typical`: 191 s wall for both polarities (5.6 us a minute a run). Every channel figure at typical unchanged within the runs' own spread (README, notes on the figures).
