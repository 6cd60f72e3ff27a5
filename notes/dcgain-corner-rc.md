# The DC-gain correction used the nominal Rfb1*C1, so two runs of one circuit differed by 0.25 % (finding U)
- Symptom: two records of the same circuit (commit f3617ea) at slow, +0.5 V, that differ only numerically (xtrtol 5 and 6; their X1 drifts over the window differ) gave gain_err_pct -0.158 and -0.408 % with the nominal 60 k * 30 pF correction; at fast one record (xtrtol 6) gave -0.742 % nominal against -0.354 % with the corner's RC.
- Run: plain-ngspice runs of the dcgain deck at slow and fast (notes/channel-sim-speed.md), measured by meas.dcgain both ways; benches/rcunit.sp at the three corners: Rin's unit 20.00 / 21.95 / 17.75 kohm and C1 30.08 / 33.59 / 26.72 pF at typical / slow / fast, so Rfb1*C1 is 1.003 / 1.229 / 0.791 of nominal.
- Cause: the window's mean is corrected by Rfb1 C1 dX1/Tw; with the nominal RC a fraction (1 - RC/RCnom), 23 % at slow and 21 % at fast, of the X1 term stays in the figure, and that term (0 to some 30 mV of the 1.5 V mean over 40 samples) changes from run to run with the loop's trajectory.
- Fix: benches/dcgain.py runs benches/rcunit.sp (one res_high_po unit of Rin's geometry, .op; one MIM of C1's geometry, .ac; seconds) at its own corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and corrects with Rfb1 = 3 units and that C1; it prints both (rfb1_kohm, c1_pf). tests/test_dcgain.py holds a record whose X1 drifts with R and C off nominal by the slow and fast spreads.
- Run after: the same slow records give -0.296 and -0.310 % with the corner's RC, the fast one -0.354 %. `signoff sim signoff/classd.toml dcgain --corner slow` (and fast, typical) of this branch, the same records measured with the nominal RC / the corner's: slow -0.158 / -0.296 % at +0.5 V and -0.157 / -0.296 % at -0.5 V; fast -0.377 / -0.380 % and -0.378 / -0.381 % (little X1 drift in these records); typical -0.326 / -0.327 % at both (schematic).
