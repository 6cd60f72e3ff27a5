# half bridge layout: the band's p+ tap rail too near the NMOS array's n-well ring
- Symptom: Magic's full rules flagged diff/tap.20 (MV diffusion in N-well to P-tap spacing < 0.76 um) along the whole band above the NMOS array.
- Run: layout/half_bridge.tcl at the small test size (HB_SMALL=1), Magic drc(full) on its GDS.
- Cause: the drivers band's p+ tap rail (PVSS) sat 0.5 um from the n+ tap of the NMOS array's outer n-well ring (PVDD).
- Fix: the band's p+ rail moved 0.3 um up (4.0 um above the array's last row of contacts), and its NMOS row with it.
- Run after: Magic drc(full) clean at the small and the full size.
