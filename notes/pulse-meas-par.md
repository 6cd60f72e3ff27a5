# pulse bench: .meas with par() in a .control block
- Symptom: the first `signoff sim signoff/classd.toml pulse --corner typical` stopped with "no such vector as par((v(pvdd_r)-v(out_rh))/0.1)".
- Run: build/signoff/classd.sim.pulse/spec/pulse/typical/run.log, first run of benches/pulse.sp.
- Cause: inside .control, `meas ... find par('expr')` is not understood; par() belongs to the .meas card in the netlist.
- Fix: the Ron expressions became vectors (`let ron_p = ...`) and `meas tran ron_p_ohm find ron_p at=4.4u`.
- Run after: the next typical run simulated and printed ron_p_ohm = 0.6426, ron_n_ohm = 0.6438 (its post then failed only because meas/pulse.py did not exist yet).
