# The OTAs took about 7 us to bias after the supply ramp, so the loop started late and wound up
- Symptom: in the first whole-channel dcgain run the integrators' outputs stayed at zero and the codes at 4 from the release of the resets (1.4 us) until 4.7 us, then the codes sat at 8 for six samples; the 40-sample window began inside that transient (X1 peak 0.83 V, a 61 mV integrator correction, gain error -0.55 %).
- Run: `signoff sim signoff/classd.toml dcgain --corner typical` with the first cuts of every block (copy under /tmp), then the same deck cut to 6 us with the bias and logic nets saved.
- Cause: the OTA's first-stage loads (2 x 270/20 um) and their bias diode hang about 100 pF on the node NB2, which one 10 uA mirror copy charged from 0 V after the supply ramp: about 7 us to 0.75 V. Block benches start from an operating point and never saw it.
- Fix: the loads' bias leg carries 60 uA (XMPN2 96/1, XMNB2 180/20, same 1.5 ratio to the loads), about 1.5 us; the channel benches raise EN at 2 us, after the ramp and the bias.
- Run after: see README.md (the dcgain, idle and eff runs of this issue start switching at about 2.6 us).
