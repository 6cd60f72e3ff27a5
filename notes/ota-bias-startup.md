# The OTAs took about 7 us to bias after the supply ramp, so the loop started late and wound up
- Symptom: in the first whole-channel dcgain run the integrators' outputs stayed at zero and the codes at 4 from the release of the resets (1.4 us) until 4.7 us, then the codes sat at 8 for six samples; the 40-sample window began inside that transient (X1 peak 0.83 V, a 61 mV integrator correction, gain error -0.55 %).
- Run: `signoff sim signoff/classd.toml dcgain --corner typical` with the first cuts of every block (copy under /tmp), then the same deck cut to 6 us with the bias and logic nets saved.
- Cause: the OTA's first-stage loads (2 x 270/20 um) and their bias diode hang about 100 pF on the node NB2, which one 10 uA mirror copy charged from 0 V after the supply ramp: about 7 us to 0.75 V. Block benches start from an operating point and never saw it.
- Fix: the loads' bias leg carries 60 uA (XMPN2 96/1, XMNB2 180/20, same 1.5 ratio to the loads): about 1.5 us by C V / I, 0.62 us in the transient below; the channel benches raise EN at 2 us, after the ramp and the bias.
- Run after: a transient of spice/ota.spice alone (plain ngspice deck under /tmp, tt, 27 C, AVDD ramped 0 to 1.8 V in 0.5 us, 10 uA sunk from IB, inputs at 0.5 V): NB2 passes 0.6 V at 0.44 us and 0.7 V at 0.62 us, ending at 0.757 V (schematic). Run 2 of README.md (the whole-channel dcgain at typical): switching from about 2.6 us, codes 5..7 at +0.5 V in the window, X1 peak 0.30 V, gain error -0.325 %.
