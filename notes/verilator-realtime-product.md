# The model's bridge edges fell on whole nanoseconds in Verilator
- Symptom: in the first -6 dBFS run of the real-number model (ideal-ish blocks) the code sequence read THD+N -48.7 dB with odd harmonics (3rd -49.7, 5th -56.5 dBc), and the bridge's mean over each sample, less 0.825 V a code, fell into four values 6.6 mV apart by code, as if each pulse were wrong by a fraction of a nanosecond; the load read -85.6 dB (the loop, fed back from the bridge, hid most of it).
- Run: `build/model/Vtb_model +params=<ideal> +amp=0.5 +freq=1000 +tstop=9e-3 +tsettle=1e-3` (Verilator 5.046), measured with meas/thdn.py on the code and vbr_v columns; a probe of the steps around one edge showed the node falling 3.875 ns after a drive edge at ...203.125 ns, not 4 ns.
- Cause: Verilator 5.046 truncates `$realtime` to whole time units (1 ns) when it stands in a product: `$realtime * 1.0e-9` and `2.0 * $realtime` lose the fraction, `$realtime + 1.0`, `100.0 - $realtime` and a plain assignment do not (a four-line bench showed it; Icarus 13 is exact in all). The half bridges stamped their drive edges with `$realtime * 1.0e-9`, so every edge moved to the nanosecond below: by 0.125, 0.375, 0.625 or 0.875 ns, by the clock edge's phase in the 31.25 ns period.
- Fix: every `$realtime` is first read alone into a real variable, then scaled (model/half_bridge.sv, model/quantizer.sv, the solver in model/classd_model.sv, the input in model/tb_model.sv), each with a one-line comment.
- Run after: the same run reads -84.9 dB at the load, -78.8 dB on the codes (their own aliasing, notes/thdn-bridge-sample-means.md), and the bridge's sample means are linear in the code; Icarus and Verilator give the same record to 1e-11 (tests/test_model.py::test_icarus_and_verilator_agree).
