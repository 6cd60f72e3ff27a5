# half bridge layout: IN shorted to PVDD
- Symptom: Magic's extraction of the drawn cell warned "Ports PVDD and IN are electrically shorted", and its netlist had no PVDD port.
- Run: layout/extract.tcl on the small test drawing (HB_SMALL=1).
- Cause: the IN track (m3) ran on to the cell's left edge across the PVDD spine, which is also m3.
- Fix: IN leaves the band on m2 from the input buffer's gate stub, under the spine.
- Run after: extraction with the four ports IN OUT PVDD PVSS and no short; signoff lvs PASS on the full drawing.
