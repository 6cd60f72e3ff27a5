# THD+N on the bridge's sample means read 6 dB worse than the load
- Symptom: in one model run at -6 dBFS (ideal-ish blocks) the bridge's mean over each 250 ns sample read THD+N -78.8 dB and the load -84.9 dB; loop_design.py's ideal loop likewise reads -80.1 dB on its codes taken as samples and -85.9 dB on its bridge waveform slot by slot (32 MHz).
- Run: `make model-first-run` (model/first_run.py) and meas/thdn.py on the vbr_v and vload_v columns of the same record.
- Cause: a sample's mean is the waveform through sinc(f T), sampled at 4 MHz, so whatever the DS-PWM puts near 4 MHz (the pulses' position and width terms of the codes, and the shaped noise about them) folds into 20 Hz-20 kHz attenuated only by about f/fs (-46 dB at 20 kHz). At the load the LC filter has taken about 57 dB more off near 4 MHz before the same averaging.
- Fix: THD+N is measured at the load (the specification's point), on the record's per-sample means of the load voltage; vbr_v serves the DC gain only. The ideal loop's reference figure is its bridge waveform at slot resolution (model/first_run.py).
- Run after: model at the load -84.88 dB against the ideal loop's waveform -85.91 dB at nominal RC (`make model-first-run`).
