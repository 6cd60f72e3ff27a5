# quant: the bench took 4.5 minutes a run, not one
- Symptom: a uniform 1 mV-a-strobe ramp (1120 strobes, 35 us) took 270 s on one free core (measured on a 3.5 us cut: 27 s); a first `signoff sim ... quant --corner typical` without --samples also started the 20 mismatch samples, three at a time, about 7.5 min each on the loaded machine (stopped by its job id).
- Run: `signoff sim signoff/classd.toml quant --corner typical` and plain ngspice runs of its deck with `rusage all` in /tmp.
- Cause: about 250 BSIM4 devices (8 comparators, 9 kit buffers) at about 47 time points and 5.4 iterations a strobe: 0.8 ms a point; the ramp spent most strobes far from any threshold.
- Fix: the ramp runs slowly only through a window about each nominal threshold (scaled with PVDD) and 4 strobes between windows: first 264 strobes (2.5 mV in +-35 mV), then 200 (3 mV in +-30 mV, 6.2 us) after quant-trtol.md; design runs use --samples 0, mismatch runs -j 2.
- Run after: 264 strobes: 56-69 s as plain ngspice; 200 strobes with trtol 1: about 2.2 min a mismatch sample through signoff (-j 2, shared machine); with trtol 3: 78 s as plain ngspice beside another run.
