# flow: the integrator resets' output missed slow by 0.03 ns once the overload counter grew
- Symptom: run 6 (`bash .ci/run` on a clean clone of f327f97) failed logic_slack: -0.032 ns at the slow corner, on phase[0] to the rst output port; the flow bench of 7afa51f, before the overload detector's run went from 32 to 40000 samples, gave +0.073 ns on the same path.
- Cause: rst was combinational, (phase == 0) OR the detector's fire, and its output check leaves the block 3 ns after the clock edge (flow/pwm_gen.sdc); the 16-bit counter's placement lengthened the route from the phase flop to the port.
- Fix: rst comes from a flop set by en low, clocked with the value the combinational rst would take after the edge (phase's and the detector's next states), so its timing at every edge is unchanged.
- Run after: `signoff sim signoff/classd.toml flow --corner typical` on 1cd6d32: slack_ns 0.167 (hold, en_meta to en_sync, fast; worst setup +0.194 ns at slow), violations 0; `signoff sim signoff/classd.toml logic --corner typical`: failures 0 (start-up order and the overload's one-sample reset checked), reset_unknowns 0.
