# flow: the code capture of the present RTL meets slow by 0.79 ns, not the miss of finding S
- Symptom: design review finding S expects the present code capture (ones(d) into the output flops at the rising edge after the strobe) to miss at the slow corner (-2.3 ns, with a comparator allowed 10 ns); the flow bench's routed run shows it met.
- Run: `signoff sim signoff/classd.toml flow --corner typical --out build/flow_t` (benches/flow.py, flow/run.sh; 1 min 11 s wall, two threads): slack_ns = 0.170607 (hold, en_meta to en_sync, fast), violations = 0. The d path, read from the run's 6_final.odb, 6_final.sdc and 6_final.spef in one OpenROAD session with both Liberty corners (`report_checks -from d[*] -corner slow`): d[0] to pwm_n's flop, launched 15.62 + 5.31 ns (falling edge plus the input delay), 9.47 ns through the input buffer, four full adders, two half adders and the level logic, required 31.20 ns: +0.79 ns. Other ends at slow: clkc's own check +0.24 ns (1.76 ns from the falling edge at the clock port to clkc at its port), rst +0.40, pwm_p and pwm_n +0.94 ns against their 3 ns; en to every clear +4.51 ns against 5 ns.
- Cause: the input delay on d is the measured decision time (1.91 ns at slow, notes/quant-decision-time.md) plus the strobe's path (clkc 2.0 ns allowance, strobe buffer 1.4 ns), 5.31 ns in all, where finding S took about 11.5 ns. The routed count path is longer than the review's synthesised 6.0 ns (9.47 ns with the 5% derate and wires).
- Fix: none in the flow; the margin is thin, and the main tree's registered capture (finding S) removes the count from this path. The constraint values (flow/pwm_gen.sdc) were written before the first run and kept; since then only clkc's own check gives back the clock's 0.2 ns setup uncertainty (in a first trial outside signoff it had cost that check 0.2 ns: +0.07 ns), which does not touch d.
