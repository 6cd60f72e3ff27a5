# In the channel the outer comparators trip up to 26 % inside their taps: the bus sits at OTA2's output common mode, above the ladder centre
- Symptom: on 18 us dcgain records at slow (ss, AVDD 1.62 V, -40 C, PVDD 3.0 V, res and cap high), comparators 5 and 6 at +0.5 V (1 and 2 at -0.5 V) decided 1 (0) with the bus 10 to 74 mV below (above) their taps' differential, read 0.5 ns before the strobe, at every time-step setting tried (notes/channel-sim-speed.md); the quant bench gives offsets of a few mV.
- Run (schematic, the half bridge its extraction; commit e382b6c): the decks that `signoff sim signoff/classd.toml dcgain --corner slow --out /tmp/dec/x` writes (stopped once written), copied with the bus, taps, Q, DQ, PVDD, AVDD and four comparators' inner nodes saved, as plain `ngspice -b run.sp` on one thread, both polarities side by side (211 / 216 s wall); `python3 -m meas.decisions check.txt`: 33 decisions wrong by over 10 mV at +0.5 V (comparator 5: 15, 6: 18), 32 at -0.5 V (1: 12, 2: 20), none over 100 mV. Each comparator's trip, bracketed by its 0 and 1 decisions (bus minus taps at the strobe, a /tmp script on the same records), is repeatable: comparator 5 -45.9..-43.1 mV, 6 -75.1..-73.5, 1 +66.6..+71.3, 2 +43.6..+47.2 mV, all 26 % of the threshold (169.9, 283.2 mV) towards zero. Same deck at +0.5 V, typical (186 s) and fast (224 s): comparator 5 -21.7..-20.6 and -13.4..-11.3 mV, 6 -39.0..-29.5 and -25.1..-21.5 mV.
- Cause: the bus's common mode sits above the taps' centre VCM2 (39.8 mV at slow in both records, 27.5 typical, 21.9 fast), and a dual-difference comparator trips at its taps only while its signal pair and its reference pair share one common mode. The bus takes OTA2's output common mode, which its CMFB leaves +39.4 / +27.2 / +21.9 mV above VCM at slow / typical / fast (OTA1 alike; the .op of `signoff sim signoff/classd.toml stb --corner slow,typical,fast`): at slow the fixed tail gives 141.9 uA for 150 and the controlled tail 2.8 times XMC1 for 3 (both at |Vds| 0.31 V against their diodes' 1.24 and 1.25 V), so the CMFB pair runs 12.9 against 5.2 uA to find the 36.1 uA the loads still need. Block bench `signoff sim signoff/classd.toml tripcm --corner slow` (benches/tripcm.sp, commit 26cd51e, the quantizer as in the decide bench, bus common mode set above VCM2), trip minus taps at 0 / 20 / 40 mV: comparator 5 +0.7 / -24.1 / -44.2 mV, 6 0.0 / -38.0 / -71.0, 7 +1.4 / -41.9 / -83.8 (256 s); typical 5 +0.3 / -14.8 / -27.9, 6 0.0 / -27.1 / -50.6, 7 +1.6 / -37.2 / -71.9 (246 s); fast 5 +0.2 / -10.6 / -20.4, 6 -0.1 / -19.9 / -37.7, 7 +1.9 / -29.5 / -57.3 (236 s). Interpolated at the channel's gaps these lie within 2.5 mV of the channel's brackets; 2 and 1 mirror 5 and 6 within 0.06 mV (/tmp deck). Ruled out on the same slow records: the bus or taps moving during the regeneration (bus minus taps moved at most 6.2 mV from 0.5 ns before to 2 ns after the strobe in any wrong decision); the bridge edges (the nearest 13.1 ns before a strobe; PVDD within 1.3 mV from 2 ns before to 3 ns after every strobe; AVDD and AVSS ideal in this bench); the kickback with the other comparators far from threshold (in the block bench too, whose trips sit within 1.9 mV of the taps at equal common modes); the measurement (meas/decisions.py's threshold Ti - T(7-i) and polarity match quantizer.spice and comparator.spice: Q = 1 when the devices on IP, gates INP and REFN, outweigh those on IQ). Input pairs of nfet_01v8_lvt (a /tmp trial, slow, 40 mV) gave comparators 5 / 6 / 7 -35.1 / -61.6 / -81.2 mV: the sensitivity is the topology's, not its devices'.
- Fix: none in the quantizer or comparator; in OTA2's bias and CMFB (spice/ota.spice, commit db74d4f, notes/ota-cm-offset.md): the tail mirrors and the loads' bias leg now sit at the tail's |Vds| (grounded-gate PMOS drain shifters under each reference), the CMFB tail's reference at the CMFB tail's voltage (a replica of one CMFB pair device at VCM), 8 um fingers on every PMOS mirror; the output common mode is +0.1 / -1.6 / -2.4 mV from VCM2 (OTA1 +0.7 / -1.6 / -2.7 mV from VCM1) at slow / typical / fast (stb .op, schematic). Earlier trials: a 16th unit on the fixed tail gave -3.8 / -18.3 / -27.4 mV; the controlled tail at 6 units with the fixed tail at 12, +21.3 / +13.2 / +9.1 mV. meas/decisions.py prints the bus common mode minus the taps' centre; the quant and decide benches hold the bus at VCM2 and cannot see this. The dc_gain row held at slow (-0.30 %) before the fix too, but the in-channel thresholds were not those the loop design and the next issue's model take.
- Run after (commit db74d4f; schematic, the half bridge its extraction): the decks that `signoff sim signoff/classd.toml dcgain --corner slow --out /tmp/cm/dcg_slow_db74d4f` wrote, copied with the bus and taps saved as above, plain `ngspice -b run.sp` on one thread each, both polarities side by side (250 / 252 s); the same decks with the OTA of c201e9b in their cells as the before (248 / 248 s). `python3 -m meas.decisions check.txt`: bus common mode minus the taps' centre +0.1 mV (-0.2..+0.4 at +0.5 V, -0.6..+0.4 at -0.5 V) against +39.8 mV (38.1..40.2, 37.4..40.1); decisions wrong by over 10 mV none at either polarity against 33 (comparator 5: 15, 6: 18) and 32 (1: 12, 2: 20), 56 strobes each. Trips bracketed by the 0 and 1 decisions (a /tmp script on the same records), bus minus taps: comparator 5 -0.5..+4.9 mV, 6 -3.9..+7.7, 7 -3.9..+5.6, 1 -4.5..+5.0, 2 -1.9..+21.3 (one 1 decision only) against -45.9..-43.1, -75.1..-73.5, (7 never 1), +66.6..+71.3, +43.6..+47.2. Strobes at codes 5 / 6 / 7 / 8 at +0.5 V: 2 / 41 / 12 / 1 against 10 / 27 / 19 / 0; at -0.5 V codes 1 / 2 / 3: 11 / 44 / 1 against 13 / 39 / 4. `signoff sim signoff/classd.toml dcgain --corner slow` (6.0 min): gain_err_pct -0.310 / -0.310 % (README's run 4: -0.301 / -0.296), X2 peak 0.335 V (0.27). Diagnosis before the fix (a 16th unit on the fixed tail, same slow decks, 219 / 219 s): gap -4.0 mV, no decision wrong by over 10 mV. At typical and fast (the dcgain decks that run 5 wrote, commit 4eca41d, copied the same way with the bus and taps saved, plain ngspice on one thread, 98 to 118 s each): gap -1.6 mV (typical) and -2.5 mV (fast), no decision wrong by over 10 mV at either polarity.
