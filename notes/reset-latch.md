# Integrators latched at AVDD through their reset gates
- Symptom: after RST fell both OTAs stayed with their outputs at the rail (X1 CM 1.78 V, X2 CM 1.80 V, typical) and never came back; during the reset the summing nodes sat at 1.34 V (INT1) and 1.69 V (INT2).
- Run: `signoff sim signoff/classd.toml reset --corner typical` (benches/reset.sp, first version; gates from each OTA output to its own summing node, across each capacitor).
- Cause: a gate across each capacitor ties the summing-node common mode to the output common mode, VCM (0.9 V) or more, outside the PMOS pair's input range; the pair starves, the second stages pull the outputs up, the gates pull the summing nodes up with them: a stable common-mode latch that the CMFB (which acts through the pair's tail) cannot leave.
- Fix: a differential reset (spice/loop_filter.spice): one gate across the two OTA outputs and one across the two summing nodes of each integrator; the capacitors' charge difference goes to zero while outputs stay at VCM and summing nodes on their Rcm network.
- Run after: same command at typical / slow / fast: X1 and X2 CM at 0.93 / 0.85 / 1.01 V through and after the reset; X1 and X2 differential at their periodic idle values from the first sample after switching starts (reset_dx1_mv 0.03 / 0.04 / 0.01, reset_dx2_mv 0.02 / 0.01 / 0.23); summing-node CM from 0.31 V (bridge low) to within 20 mV of 0.5 V two samples after switching starts (time constant about one sample, Rcm network times C).
