# The PVDD-last power-up run crawled from 50 ns on and never finished
- Symptom: `signoff sim signoff/classd.toml powerup --corner slow,fast --at pvfirst=1,0` (commit f3617ea's benches, trtol 1 as XSPICE sets it): both PVDD-first runs finished; both PVDD-last runs hit signoff's 60-minute time-out without an error.
- Run: the slow PVDD-last deck cut short as plain ngspice: to 50.00 ns in 5 s, to 50.01 ns not in 5 minutes; no "timestep too small" even with delmin 1e-15. The same deck ran with PVDD ramping from 0 s, and with the logic's A devices (ARX, ALOGIC, ATX) taken out; it still crawled with the half bridges, level shifters and quantizer taken out, with gear, gmin 1e-11, tmax 0.5 to 2 ns, and adc_bridge thresholds at 30/70 %.
- Cause: a simulator stall in XSPICE's event path with AVDD and DVDD at 0.16 V and PVDD at 0, at trtol 1 (which XSPICE forces); not a circuit state: no node moved fast at the last point saved.
- Fix: the channel decks' `set xtrtol=5` (notes/channel-sim-speed.md) in benches/powerup.sp and benches/enable.sp too.
- Run after: the 50.06 ns cut in 5.3 s; the four power-up runs in 69 s all together (doc/powerup.md).
